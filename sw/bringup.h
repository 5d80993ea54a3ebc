#pragma once

#include <cstdint>
#include <string>

namespace mdll {

class RegisterBus {
 public:
  virtual ~RegisterBus() = default;
  virtual uint8_t read(unsigned address) = 0;
  virtual void write(unsigned address, uint8_t value) = 0;
  virtual void wait_cycles(unsigned cycles) = 0;
};

enum class Outcome { locked, search_failed, trim_failed, ref_lost, refused, timeout };

struct Calibration {
  Outcome outcome = Outcome::timeout;
  uint8_t status = 0;
  uint8_t loss = 0;
  uint8_t band = 0;
  uint8_t trim = 0;
  unsigned state = 0;
  unsigned cycles = 0;
};

struct Status {
  bool lock, lost, search_failed, trim_failed, ref_lost, trim_railed, bad_n;
};

Status decode_status(uint8_t value);
std::string describe(const Status& status);
std::string describe_loss(uint8_t loss);
const char* describe(Outcome outcome);

bool set_n(RegisterBus& bus, unsigned n);
Calibration calibrate(RegisterBus& bus, unsigned n, unsigned max_cycles, unsigned poll_cycles);

}  // namespace mdll

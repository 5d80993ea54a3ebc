#include "bringup.h"

#include <cstdio>

#include "mdll_regs.h"

namespace mdll {

Status decode_status(uint8_t value) {
  Status status;
  status.lock = value & STATUS_LOCK_MASK;
  status.lost = value & STATUS_LOST_MASK;
  status.search_failed = value & STATUS_SEARCH_FAILED_MASK;
  status.trim_railed = value & STATUS_TRIM_RAILED_MASK;
  status.bad_n = value & STATUS_BAD_N_MASK;
  status.state = (value & STATUS_STATE_MASK) >> STATUS_STATE_LSB;
  return status;
}

std::string describe(const Status& status) {
  char text[96];
  std::snprintf(text, sizeof text, "lock %d lost %d search_failed %d trim_railed %d bad_n %d state %u",
                status.lock, status.lost, status.search_failed, status.trim_railed, status.bad_n,
                status.state);
  return text;
}

const char* describe(Outcome outcome) {
  switch (outcome) {
    case Outcome::locked: return "locked";
    case Outcome::search_failed: return "band search failed";
    case Outcome::refused: return "N refused";
    case Outcome::timeout: return "no lock in time";
  }
  return "unknown";
}

// the logic refuses an illegal N by setting bad_n alone, so read it back rather than trust the write
bool set_n(RegisterBus& bus, unsigned n) {
  bus.write(NDIV_ADDR, static_cast<uint8_t>(n));
  bus.wait_cycles(2);
  Status status = decode_status(bus.read(STATUS_ADDR));
  return !status.bad_n && bus.read(NDIV_ADDR) == n;
}

Calibration calibrate(RegisterBus& bus, unsigned n, unsigned max_cycles, unsigned poll_cycles) {
  Calibration result;
  if (!set_n(bus, n)) {
    result.outcome = Outcome::refused;
    result.status = bus.read(STATUS_ADDR);
    return result;
  }

  // lost is sticky, so clear it before the run that it should report on
  bus.write(STATUS_ADDR, STATUS_LOST_MASK);
  bus.write(CTRL_ADDR, CTRL_START_MASK | CTRL_TRIM_EN_MASK);

  while (result.cycles < max_cycles) {
    bus.wait_cycles(poll_cycles);
    result.cycles += poll_cycles;
    result.status = bus.read(STATUS_ADDR);
    Status status = decode_status(result.status);
    if (status.search_failed) {
      result.outcome = Outcome::search_failed;
      break;
    }
    if (status.lock) {
      result.outcome = Outcome::locked;
      break;
    }
  }

  result.band = bus.read(BAND_ADDR);
  result.trim = bus.read(TRIM_ADDR);
  return result;
}

}  // namespace mdll

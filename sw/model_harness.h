#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "bringup.h"

class VerilatedContext;
class Vmdll_model;

class ModelHarness : public mdll::RegisterBus {
 public:
  explicit ModelHarness(const std::vector<std::string>& plusargs);
  ~ModelHarness() override;

  uint8_t read(unsigned address) override;
  void write(unsigned address, uint8_t value) override;
  void wait_cycles(unsigned cycles) override;

  void reset(unsigned cycles);
  bool lock() const;
  uint64_t cycle() const { return cycles_; }

 private:
  void advance();
  void settle_at(bool level);
  void next_cycle();

  std::vector<std::string> arguments_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vmdll_model> model_;
  uint64_t cycles_ = 0;
};

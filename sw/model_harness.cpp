#include "model_harness.h"

#include <stdexcept>

#include "Vmdll_model.h"
#include "verilated.h"

namespace {

// a reference cycle holds a few hundred model events; a count far past that means a hung model
constexpr unsigned max_slots_per_edge = 1000000;

}  // namespace

ModelHarness::ModelHarness(const std::vector<std::string>& plusargs)
    : arguments_(plusargs), context_(std::make_unique<VerilatedContext>()) {
  std::vector<const char*> argv{"bringup"};
  for (const auto& argument : arguments_) argv.push_back(argument.c_str());
  context_->commandArgs(static_cast<int>(argv.size()), argv.data());
  model_ = std::make_unique<Vmdll_model>(context_.get(), "mdll_model");

  model_->rst_n = 0;
  model_->reg_addr = 0;
  model_->reg_wdata = 0;
  model_->reg_we = 0;
  model_->eval();
  reset(4);
}

ModelHarness::~ModelHarness() {
  model_->final();
}

void ModelHarness::advance() {
  if (context_->gotFinish()) throw std::runtime_error("the model finished");
  if (!model_->eventsPending()) throw std::runtime_error("the model has no pending events");
  context_->time(model_->nextTimeSlot());
  model_->eval();
}

void ModelHarness::settle_at(bool level) {
  for (unsigned slot = 0; slot < max_slots_per_edge; ++slot) {
    if (static_cast<bool>(model_->ref_clk) == level) return;
    advance();
  }
  throw std::runtime_error("ref_clk stopped toggling");
}

// inputs change only at a falling edge of ref_clk, half a period clear of the sampling edge
void ModelHarness::next_cycle() {
  settle_at(true);
  settle_at(false);
  ++cycles_;
}

void ModelHarness::reset(unsigned cycles) {
  model_->rst_n = 0;
  model_->eval();
  wait_cycles(cycles);
  model_->rst_n = 1;
  model_->eval();

  // the logic synchronises rst_n and ignores the register port until it is through
  wait_cycles(4);
}

uint8_t ModelHarness::read(unsigned address) {
  model_->reg_addr = address;
  model_->eval();
  next_cycle();
  return model_->reg_rdata;
}

void ModelHarness::write(unsigned address, uint8_t value) {
  model_->reg_addr = address;
  model_->reg_wdata = value;
  model_->reg_we = 1;
  model_->eval();
  next_cycle();
  model_->reg_we = 0;
  model_->eval();
}

void ModelHarness::wait_cycles(unsigned cycles) {
  for (unsigned count = 0; count < cycles; ++count) next_cycle();
}

bool ModelHarness::lock() const {
  return model_->lock;
}

#include "bringup.h"

#include <cstdio>
#include <utility>

#include "mdll_regs.h"

namespace mdll {

Status decode_status(uint8_t value) {
  Status status;
  status.lock = value & STATUS_LOCK_MASK;
  status.lost = value & STATUS_LOST_MASK;
  status.search_failed = value & STATUS_SEARCH_FAILED_MASK;
  status.trim_failed = value & STATUS_TRIM_FAILED_MASK;
  status.ref_lost = value & STATUS_REF_LOST_MASK;
  status.trim_railed = value & STATUS_TRIM_RAILED_MASK;
  status.bad_n = value & STATUS_BAD_N_MASK;
  return status;
}

std::string describe(const Status& status) {
  char text[128];
  std::snprintf(text, sizeof text,
                "lock %d lost %d search_failed %d trim_failed %d ref_lost %d trim_railed %d bad_n %d",
                status.lock, status.lost, status.search_failed, status.trim_failed, status.ref_lost,
                status.trim_railed, status.bad_n);
  return text;
}

std::string describe_loss(uint8_t loss) {
  std::string text;
  const std::pair<uint8_t, const char*> causes[] = {
      {LOSS_COUNT_MASK, "count"}, {LOSS_RAIL_MASK, "rail"}, {LOSS_PHASE_MASK, "phase"},
      {LOSS_WINDOW_MASK, "window"}, {LOSS_REFERENCE_MASK, "reference"}, {LOSS_WALK_MASK, "walk"},
      {LOSS_RUNAWAY_MASK, "runaway"}, {LOSS_SLIP_MASK, "slip"}};
  for (const auto& [mask, name] : causes) {
    if (!(loss & mask)) continue;
    if (!text.empty()) text += " ";
    text += name;
  }
  return text.empty() ? "none" : text;
}

const char* describe(Outcome outcome) {
  switch (outcome) {
    case Outcome::locked: return "locked";
    case Outcome::search_failed: return "band search failed";
    case Outcome::trim_failed: return "trim search failed";
    case Outcome::ref_lost: return "reference lost";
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

  // the sticky flags and causes are cleared before the run that they should report on
  bus.write(STATUS_ADDR, STATUS_LOST_MASK | STATUS_TRIM_FAILED_MASK | STATUS_REF_LOST_MASK);
  bus.write(LOSS_ADDR, LOSS_COUNT_MASK | LOSS_RAIL_MASK | LOSS_PHASE_MASK | LOSS_WINDOW_MASK | LOSS_REFERENCE_MASK |
                          LOSS_WALK_MASK | LOSS_RUNAWAY_MASK | LOSS_SLIP_MASK);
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
    if (status.trim_failed) {
      result.outcome = Outcome::trim_failed;
      break;
    }
    if (status.lock) {
      result.outcome = Outcome::locked;
      break;
    }
  }

  // ref_clk runs the register port, so a lost reference can be read only once it has returned
  if (result.outcome == Outcome::timeout && decode_status(result.status).ref_lost) result.outcome = Outcome::ref_lost;

  result.loss = bus.read(LOSS_ADDR);
  result.state = (bus.read(SEQUENCER_ADDR) & SEQUENCER_STATE_MASK) >> SEQUENCER_STATE_LSB;
  result.band = bus.read(BAND_ADDR);
  result.trim = bus.read(TRIM_ADDR);
  return result;
}

}  // namespace mdll

#include <cstdio>
#include <exception>
#include <string>

#include "bringup.h"
#include "mdll_regs.h"
#include "model_harness.h"

namespace {

// 12 us: the specification allows 10 us from reset to lock
constexpr unsigned lock_timeout_cycles = 3000;
constexpr unsigned poll_cycles = 16;

unsigned failures = 0;

void step(const char* name, bool passed, const std::string& detail) {
  std::printf("step %s: %s (%s)\n", name, passed ? "pass" : "fail", detail.c_str());
  if (!passed) ++failures;
}

std::string summary(const mdll::Calibration& result) {
  char text[256];
  std::snprintf(text, sizeof text, "%s after %u cycles, band %u, trim %u, state %u, %s, lost by %s",
                mdll::describe(result.outcome), result.cycles, result.band, result.trim, result.state,
                mdll::describe(mdll::decode_status(result.status)).c_str(), mdll::describe_loss(result.loss).c_str());
  return text;
}

void normal_start(const std::string& params, const std::string& folder) {
  ModelHarness bus({"+params=" + params, "+trace=" + folder + "/normal.csv"});

  auto status = mdll::decode_status(bus.read(mdll::STATUS_ADDR));
  unsigned n = bus.read(mdll::NDIV_ADDR);
  step("reset", !status.lock && !status.search_failed && n == 20,
       "NDIV " + std::to_string(n) + ", " + mdll::describe(status));

  auto result = mdll::calibrate(bus, 20, lock_timeout_cycles, poll_cycles);
  bool railed = result.trim == 0 || result.trim == 63;
  step("lock_n20", result.outcome == mdll::Outcome::locked && !railed && bus.lock(), summary(result));

  bool accepted = mdll::set_n(bus, 13);
  status = mdll::decode_status(bus.read(mdll::STATUS_ADDR));
  n = bus.read(mdll::NDIV_ADDR);
  step("refuse_n13", !accepted && status.bad_n && status.lock && n == 20,
       "NDIV " + std::to_string(n) + ", " + mdll::describe(status));

  result = mdll::calibrate(bus, 16, lock_timeout_cycles, poll_cycles);
  step("lock_n16", result.outcome == mdll::Outcome::locked && bus.lock(), summary(result));
}

void failed_search(const std::string& params, const std::string& overrides, const std::string& folder) {
  ModelHarness bus({"+params=" + params, "+case=" + overrides, "+trace=" + folder + "/cannot_lock.csv"});

  auto result = mdll::calibrate(bus, 20, lock_timeout_cycles, poll_cycles);
  bool reported = result.outcome == mdll::Outcome::search_failed;
  if (reported) std::printf("band search failed: STATUS %#04x\n", result.status);
  step("report_failed_search", reported && !bus.lock(), summary(result));
}

void failed_trim(const std::string& params, const std::string& overrides, const std::string& folder) {
  ModelHarness bus({"+params=" + params, "+case=" + overrides, "+trace=" + folder + "/cannot_trim.csv"});

  auto result = mdll::calibrate(bus, 20, lock_timeout_cycles, poll_cycles);
  bool reported = result.outcome == mdll::Outcome::trim_failed;
  bool railed = result.trim == 0 || result.trim == 63;
  if (reported) std::printf("trim search failed: STATUS %#04x, trim %u\n", result.status, result.trim);
  step("report_failed_trim", reported && railed && !bus.lock(), summary(result));
}

// the reference stops during the band search and returns; the search starts again and locks
void lost_reference(const std::string& params, const std::string& overrides, const std::string& folder) {
  ModelHarness bus({"+params=" + params, "+case=" + overrides, "+trace=" + folder + "/reference_gap.csv"});

  auto result = mdll::calibrate(bus, 20, lock_timeout_cycles, poll_cycles);
  auto status = mdll::decode_status(result.status);
  if (status.ref_lost) std::printf("reference lost: STATUS %#04x\n", result.status);
  step("report_ref_lost", status.ref_lost && result.outcome == mdll::Outcome::locked && bus.lock(), summary(result));
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 6) {
    std::fprintf(stderr, "usage: %s PARAMS CANNOT_LOCK CANNOT_TRIM REFERENCE_GAP FOLDER\n", argv[0]);
    return 2;
  }
  try {
    normal_start(argv[1], argv[5]);
    failed_search(argv[1], argv[2], argv[5]);
    failed_trim(argv[1], argv[3], argv[5]);
    lost_reference(argv[1], argv[4], argv[5]);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "error: %s\n", error.what());
    return 2;
  }
  std::printf("bringup_failures = %u\n", failures);
  return 0;
}

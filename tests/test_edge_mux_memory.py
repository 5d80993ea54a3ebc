import math
import re
import shutil
import subprocess

import pytest

from analysis import fit, spice
from benches import logic

MODEL = ["model_params", "transport", "edge_mux"]

# fb runs one period, then sel takes a reference edge d after the ring's own next edge was due,
# and the injected edge leaves the mux late by the ring's memory of d
BENCH = """`timescale 1ps / 1fs
module memory_bench;
  logic ref_in = 0, fb = 0, sel = 0, out;
  real vb = 0.4, load = 2.0, period_ps, change_ps, fb_rise_ps, ref_rise_ps, out_rise_ps;

  edge_mux mux (.ref_in(ref_in), .fb(fb), .sel(sel), .vb(vb), .load(load), .out(out));

  initial begin
    if (!$value$plusargs("change=%f", change_ps)) $fatal(1, "+change is missing");
    #1 period_ps = model_params::ring_period_ps(2, vb, 0.0);
    #100 fb = 1;
    #(0.5 * period_ps) fb = 0;
    #(0.5 * period_ps) fb = 1;
    @(posedge out) fb_rise_ps = $realtime - 100.0 - 1.0 - period_ps;
    #(0.5 * period_ps - fb_rise_ps) fb = 0;
    #(0.25 * period_ps) sel = 1;
    #(0.25 * period_ps + change_ps) ref_in = 1;
    ref_rise_ps = $realtime;
    @(posedge out) out_rise_ps = $realtime;
    $display("memory_ps = %.4f", out_rise_ps - ref_rise_ps - fb_rise_ps);
    $finish;
  end
endmodule
"""

MEMORY = {"inject_memory_c_ps": 1.4, "inject_memory_a_ps": 3.3, "inject_memory_tau_ps": 6.9,
          "inject_memory_d_low_ps": -4.0, "inject_memory_d_high_ps": 20.0}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("edge_mux_memory")
    params = fit.write_params(fit.read_params(logic.fitted_params(folder)) | MEMORY, folder / "memory.params")
    (folder / "memory_bench.sv").write_text(BENCH)
    files = [str(spice.ROOT / "model" / f"{name}.sv") for name in MODEL] + [str(folder / "memory_bench.sv")]
    built = subprocess.run(["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
                            "-Wno-style", "-Wno-ZERODLY", "--top-module", "memory_bench", "--Mdir",
                            str(folder / "obj"), "-o", "memory_bench"] + files, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr

    def run(change_ps):
        done = subprocess.run([str(folder / "obj" / "memory_bench"), f"+params={params}", f"+change={change_ps}"],
                              capture_output=True, text=True, cwd=folder)
        assert done.returncode == 0, done.stdout + done.stderr
        return float(re.search(r"(?m)^memory_ps = (\S+)$", done.stdout)[1])
    return run


def curve(d_ps):
    return MEMORY["inject_memory_c_ps"] + MEMORY["inject_memory_a_ps"] * (1 - math.exp(-d_ps / MEMORY["inject_memory_tau_ps"]))


@pytest.mark.parametrize("d_ps", [10.0, 1.0, -3.0])
def test_memory_follows_the_curve_inside_the_span(bench, d_ps):
    assert bench(d_ps) == pytest.approx(curve(d_ps), abs=0.01)


def test_memory_goes_on_straight_below_the_span(bench):
    # 2 ps below the span, with the slope at its end: -1.81 - 2 x 0.85 ps, not the -1.81 ps held flat
    low = MEMORY["inject_memory_d_low_ps"]
    slope = fit.memory_slope(MEMORY, low)
    assert slope == pytest.approx(MEMORY["inject_memory_a_ps"] / MEMORY["inject_memory_tau_ps"] * math.exp(4.0 / 6.9))
    assert bench(low - 2.0) == pytest.approx(curve(low) - 2.0 * slope, abs=0.01)
    assert bench(low - 2.0) < curve(low) - 1.5


def test_memory_goes_on_straight_above_the_span(bench):
    high = MEMORY["inject_memory_d_high_ps"]
    assert bench(high + 5.0) == pytest.approx(curve(high) + 5.0 * fit.memory_slope(MEMORY, high), abs=0.01)


def test_memory_is_held_one_time_constant_beyond_the_span(bench):
    low, tau = MEMORY["inject_memory_d_low_ps"], MEMORY["inject_memory_tau_ps"]
    held = curve(low) - tau * fit.memory_slope(MEMORY, low)
    assert bench(low - tau - 10.0) == pytest.approx(held, abs=0.01)
    assert bench(low - tau - 30.0) == pytest.approx(held, abs=0.01)
    assert fit.memory_slope(MEMORY, low - tau - 1.0) == 0.0

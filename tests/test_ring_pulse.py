import re
import shutil
import subprocess

import pytest

from analysis import spice
from benches import logic

MODEL = ["model_params", "transport", "ring_bias", "buffer_bias", "cap_bank", "edge_mux", "delay_cell", "tap_buffer",
         "ring"]

# The ring runs free in band 2, then sel selects a reference already high a set share of the
# half period after a fall at mux_out, so mux_out carries a low pulse of about that width.
BENCH = """`timescale 1ps / 1fs
module ring_pulse_bench;
  logic ref_in = 0, sel = 1;
  logic [2:0] band;
  logic mux_out, fb, tap;
  real vctrl, width, half_ps, fall_ps, rise_ps;
  int c1_rises = 0, fb_rises = 0;

  ring oscillator (.ref_in(ref_in), .sel(sel), .vctrl(vctrl), .band(band), .mux_out(mux_out), .fb(fb), .tap(tap));

  always @(posedge oscillator.c1) c1_rises++;
  always @(posedge fb) fb_rises++;

  initial begin
    if (!$value$plusargs("width=%f", width)) $fatal(1, "+width is missing");
    #1 band = 3'd2;
    vctrl = 0.4;
    half_ps = 0.5 * model_params::ring_period_ps(2, vctrl, 0.0);

    // launch from ref, then free running for five periods
    #100 ref_in = 1;
    #(2.0 * half_ps) sel = 0;
    #(10.0 * half_ps);

    @(negedge mux_out) fall_ps = $realtime;
    c1_rises = 0;
    fb_rises = 0;
    #((width - 0.25) * half_ps) sel = 1;
    @(posedge mux_out) rise_ps = $realtime;
    #(4.0 * half_ps);
    $display("pulse_ps = %.3f", rise_ps - fall_ps);
    $display("half_ps = %.3f", half_ps);
    $display("c1_rises = %0d", c1_rises);
    $display("fb_rises = %0d", fb_rises);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("ring_pulse")
    params = logic.fitted_params(folder)
    (folder / "ring_pulse_bench.sv").write_text(BENCH)
    files = [str(spice.ROOT / "model" / f"{name}.sv") for name in MODEL] + [str(folder / "ring_pulse_bench.sv")]
    built = subprocess.run(["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
                            "-Wno-style", "-Wno-ZERODLY", "--top-module", "ring_pulse_bench", "--Mdir",
                            str(folder / "obj"), "-o", "ring_pulse"] + files, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr

    def run(width):
        done = subprocess.run([str(folder / "obj" / "ring_pulse"), f"+params={params}", f"+width={width}"],
                              capture_output=True, text=True, cwd=folder)
        assert done.returncode == 0, done.stdout + done.stderr
        return {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return run


# Low pulses at mux_out as shares of the half period, with the c1 and fb edges they leave. The
# first cell shortens a low pulse by 0.391 and the second swallows a c1 pulse under 0.127, as
# the transistor ring did for a 61 ps pulse at mux_out and a 12.7 ps pulse at c1.
@pytest.mark.parametrize("width, c1_rises, fb_rises", [(0.30, 0, 0), (0.45, 1, 0), (0.60, 1, 1)])
def test_narrow_pulses_die_in_the_cells(bench, width, c1_rises, fb_rises):
    figures = bench(width)
    assert figures["pulse_ps"] == pytest.approx(width * figures["half_ps"], abs=4.0)
    assert figures["c1_rises"] == c1_rises
    assert figures["fb_rises"] == fb_rises

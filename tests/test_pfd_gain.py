import re
import shutil
import subprocess

import pytest

from analysis import fit, spice
from benches import logic
from tests.test_fit import COUNTER, SAMPLER, VDD, pump, table

# ref_q and fb_q rise lead apart, and the PFD's pulses are timed
BENCH = """`timescale 1ps / 1fs
module pfd_bench;
  logic ref_q = 0, fb_q = 0, ref_clk = 0, rst = 0, up, dn;
  real error_ps, lead_ps, up_rise, up_fall, dn_rise, dn_fall;
  int comparisons;

  pfd detector (.ref_q(ref_q), .fb_q(fb_q), .ref_clk(ref_clk), .rst(rst), .up(up), .dn(dn), .error_ps(error_ps),
                .comparisons(comparisons));

  always @(posedge up) up_rise = $realtime;
  always @(negedge up) up_fall = $realtime;
  always @(posedge dn) dn_rise = $realtime;
  always @(negedge dn) dn_fall = $realtime;

  initial begin
    if (!$value$plusargs("lead=%f", lead_ps)) $fatal(1, "+lead is missing");
    #1000;
    if (lead_ps >= 0.0) begin
      ref_q = 1;
      #(lead_ps) fb_q = 1;
    end else begin
      fb_q = 1;
      #(-lead_ps) ref_q = 1;
    end
    #500;
    $display("up_ps = %.4f", up_fall - up_rise);
    $display("dn_ps = %.4f", dn_fall - dn_rise);
    $display("error_ps = %.4f", error_ps);
    $finish;
  end
endmodule
"""

GAIN = {"pfd_gain_points": 2, "pfd_gain_lead0_ps": 2.0, "pfd_gain_lead1_ps": 10.0,
        "pfd_gain_up0": 1.5, "pfd_gain_up1": 1.5, "pfd_gain_dn0": 1.2, "pfd_gain_dn1": 1.0}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("pfd_gain")
    base = fit.read_params(logic.fitted_params(folder))
    paths = {"linear": fit.write_params(base | {"pfd_gain_points": 0}, folder / "linear.params"),
             "gain": fit.write_params(base | GAIN, folder / "gain.params")}
    (folder / "pfd_bench.sv").write_text(BENCH)
    files = [str(spice.ROOT / "model" / f"{name}.sv") for name in ("model_params", "pfd")] + [str(folder / "pfd_bench.sv")]
    built = subprocess.run(["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
                            "-Wno-style", "-Wno-ZERODLY", "--top-module", "pfd_bench", "--Mdir", str(folder / "obj"),
                            "-o", "pfd_bench"] + files, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr

    def run(name, lead_ps):
        done = subprocess.run([str(folder / "obj" / "pfd_bench"), f"+params={paths[name]}", f"+lead={lead_ps}"],
                              capture_output=True, text=True, cwd=folder)
        assert done.returncode == 0, done.stdout + done.stderr
        figures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
        return figures["up_ps"] - figures["dn_ps"], figures["error_ps"]
    return run


@pytest.mark.parametrize("lead_ps", [5.0, -5.0])
def test_without_a_table_the_width_follows_the_lead(bench, lead_ps):
    assert bench("linear", lead_ps) == pytest.approx((lead_ps, lead_ps), abs=0.002)


@pytest.mark.parametrize("lead_ps, net_ps", [
    (5.0, 7.5),            # UP first, gain 1.5
    (1.0, 1.5),            # below the first point, its gain
    (-5.0, -5.0 * (1.2 - 0.2 * 3 / 8)),  # DN first, between the points
    (-55.0, -55.0 * (1.0 + 0.0 * 45 / 90)),  # DN first, past the last point, towards 1 at 100 ps
    (55.0, 55.0 * (1.5 - 0.5 * 45 / 90)),    # UP first, past the last point
])
def test_table_sets_the_net_width_and_leaves_the_error(bench, lead_ps, net_ps):
    net, error = bench("gain", lead_ps)
    assert net == pytest.approx(net_ps, abs=0.002)
    assert error == pytest.approx(lead_ps, abs=0.002)


def gains():
    figures = {}
    for lead in fit.PFD_GAIN_LEADS_PS:
        figures |= {f"pfd_gain_up_{lead}ps": 1.2, f"pfd_gain_dn_{lead}ps": 1.1}
    return figures


def test_fit_takes_the_whole_table_or_none():
    params = fit.fit(table(), pump(), COUNTER, SAMPLER, VDD)
    assert params["pfd_gain_points"] == 0
    params = fit.fit(table(), pump() | gains(), COUNTER, SAMPLER, VDD)
    assert params["pfd_gain_points"] == len(fit.PFD_GAIN_LEADS_PS)
    assert params["pfd_gain_lead3_ps"] == 5.0
    assert (params["pfd_gain_up3"], params["pfd_gain_dn3"]) == (1.2, 1.1)


def test_part_of_a_table_or_a_garbled_gain_fails():
    partial = {key: value for key, value in gains().items() if key != "pfd_gain_dn_8ps"}
    with pytest.raises(ValueError, match="pfd_gain_dn_8ps"):
        fit.fit(table(), pump() | partial, COUNTER, SAMPLER, VDD)
    with pytest.raises(ValueError, match="pfd_gain_up_2ps"):
        fit.fit(table(), pump() | gains() | {"pfd_gain_up_2ps": "x"}, COUNTER, SAMPLER, VDD)
    with pytest.raises(ValueError, match="positive"):
        fit.fit(table(), pump() | gains() | {"pfd_gain_up_2ps": -1.0}, COUNTER, SAMPLER, VDD)


@pytest.mark.parametrize("g, m, slow, alternating", [(0.2, 0.0, 0.8, 0.0), (0.2, 0.5, 0.8728, -0.5728),
                                                     (0.15, 0.1, 0.8655, -0.1155)])
def test_loop_roots(g, m, slow, alternating):
    roots = fit.loop_roots(g, m)
    assert roots == pytest.approx((slow, alternating), abs=1e-4)
    assert sum(roots) == pytest.approx(1 - g - m)
    assert roots[0] * roots[1] == pytest.approx(-m)

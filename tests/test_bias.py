import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import bias, spice  # noqa: E402

BLOCK = """.subckt pump_bias clk pb vdd vss
Nsw_sh x sh y vss nmos_rvt l=21n nfin=8
Csc y vss {172f*cfactor} $ the switched capacitor
Ch x vss {1p*cfactor}
Cw_y y vss {cwire}
.ends pump_bias"""


def test_the_switched_capacitor_becomes_its_mean_resistance():
    text = bias.dc_equivalent(BLOCK, 250e6)
    assert text.startswith(".subckt pump_bias_dc clk pb vdd vss")
    assert "Rsc y vss {1/((172f*cfactor)*2.5e+08)}" in text
    assert "Csc" not in text
    # the hold capacitor and the wire load stay
    assert "Ch x vss {1p*cfactor}" in text and "Cw_y y vss {cwire}" in text


@pytest.mark.parametrize("text", [BLOCK.replace("Csc y vss", "Cs y vss"),
                                  BLOCK.replace("Ch x vss {1p*cfactor}", "Csc y vss {1p*cfactor}")])
def test_no_single_switched_capacitor_fails(text):
    with pytest.raises(spice.SimulationError, match="Csc"):
        bias.dc_equivalent(text)


def test_the_product_block_has_one_switched_capacitor():
    text = bias.subckt_text((spice.ROOT / "spice" / "pump_bias.sp").read_text())
    assert "Rsc y vss" in bias.dc_equivalent(text)


def test_the_block_is_found_among_others():
    netlist = ".subckt other a b\nR1 a b 1k\n.ends other\n" + BLOCK + "\n.subckt last a\n.ends last\n"
    assert bias.subckt_text(netlist) == BLOCK
    with pytest.raises(spice.SimulationError, match="pump_bias"):
        bias.subckt_text(".subckt other a b\n.ends other\n")


def test_clock_edges_come_every_period():
    rises, falls = bias.edge_times(10e-9, first=1e-9, period=4e-9)
    assert rises == pytest.approx([1e-9, 5e-9, 9e-9])
    assert falls == pytest.approx([3e-9, 7e-9])
    source, resistor = bias.clock_lines("clk", 6e-9)
    points = [float(word) if word[0].isdigit() else word for word in source.split("pwl(")[1].rstrip(")").split()]
    # low, rising to vdd at the first edge, back to 0 half a period later
    assert points[:6] == [0.0, 0.0, pytest.approx(1e-9 - bias.EDGE), 0.0, pytest.approx(1e-9), "{vdd}"]
    assert points[6:10] == [pytest.approx(3e-9 - bias.EDGE), "{vdd}", pytest.approx(3e-9), 0.0]
    assert resistor == "rclk clk_src clk 1000"


def test_marks_cover_every_edge():
    source, _ = bias.mark_lines(6e-9)
    times = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()[::2]]
    for edge in (1e-9, 3e-9, 5e-9):
        near = [time for time in times if edge + bias.MARK_SPAN[0] - 1e-15 <= time <= edge + bias.MARK_SPAN[1] + 1e-15]
        assert len(near) == round((bias.MARK_SPAN[1] - bias.MARK_SPAN[0]) / bias.MARK_STEP) + 1
    assert times == sorted(times)


def test_ic_line_names_the_slow_nodes():
    line = bias.ic_line({"ctl": 0.1432, "x": 0.175, "current": 7e-6}, "xcore.xpbias")
    assert line == ".ic v(xcore.xpbias.ctl)=0.143200 v(xcore.xpbias.x)=0.175000"


def _ramp(rate):
    """A current of 7 uA that moves by rate a period, sampled every 10 ps over 20 periods."""
    time = [index * 10e-12 for index in range(int(20 * bias.PERIOD / 10e-12) + 1)]
    return time, [7e-6 * (1 + rate * t / bias.PERIOD) for t in time], time[-1]


def test_a_settled_current_passes_the_drift_check():
    time, current, stop = _ramp(0.0002)
    bias.check_drift(time, current, stop)


def test_a_current_still_moving_fails_the_drift_check():
    time, current, stop = _ramp(0.002)
    with pytest.raises(spice.SimulationError, match="drifting"):
        bias.check_drift(time, current, stop)


def test_no_current_fails_the_drift_check():
    time, _, stop = _ramp(0.0)
    with pytest.raises(spice.SimulationError, match="drifting"):
        bias.check_drift(time, [0.0] * len(time), stop)

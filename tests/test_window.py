import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.spice import SimulationError  # noqa: E402
from benches import window_bench  # noqa: E402

VDD = 0.7
TOP, BOTTOM = 0.5425, 0.1500
HYSTERESIS = 0.005


def sweep(top=TOP, bottom=BOTTOM, hysteresis=HYSTERESIS, rate=window_bench.RATE, step=5e-9):
    """An ideal window comparator on the bench's ramp, with taps at top and bottom."""
    holds = window_bench.holds(VDD, rate)
    points = [(time, level) for start, stop, level in holds for time in (start, stop)]
    time = np.arange(0.0, holds[-1][1] + step / 2, step)
    vctrl = np.interp(time, *zip(*points))
    high = np.zeros_like(time)
    low = np.zeros_like(time)
    high_set = low_set = False
    for index, value in enumerate(vctrl):
        high_set = value > (top - hysteresis if high_set else top)
        low_set = value < (bottom + hysteresis if low_set else bottom)
        high[index], low[index] = VDD * high_set, VDD * low_set
    return {"time": list(time), "vctrl": list(vctrl), "vc_high": list(high), "vc_low": list(low),
            "supply": list(np.full_like(time, -3e-6)), "sweep": list(np.full_like(time, 2e-12)),
            "top_tap": list(np.full_like(time, top)), "bottom_tap": list(np.full_like(time, bottom))}


# reading the waveforms

def test_figures_of_an_ideal_comparator():
    figures = window_bench.figures(sweep(), VDD)
    resolution = window_bench.RATE * 5e-9
    assert figures["window_high_v"] == pytest.approx(TOP, abs=resolution)
    assert figures["window_low_v"] == pytest.approx(BOTTOM, abs=resolution)
    assert figures["window_hysteresis_mv"] == pytest.approx(HYSTERESIS * 1e3, abs=2 * resolution * 1e3)
    assert figures["window_power_uw"] == pytest.approx(3e-6 * VDD * 1e6)
    assert figures["window_leak_offset_ps"] == pytest.approx(2e-12 * 4e-9 / 38e-6 * 1e12)
    assert figures["window_high_error_mv"] == pytest.approx(0.0, abs=resolution * 1e3)


def test_crossings_interpolate_and_give_the_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    assert window_bench.crossings(time, [0.0, 1.0, 1.0, 0.0], 0.25) == [(0.25, 1), (2.75, -1)]


def test_chatter_near_a_trip_point_fails():
    table = sweep(hysteresis=0.0)
    high = np.asarray(table["vc_high"])
    first = int(np.flatnonzero(high > VDD / 2)[0])
    high[first + 1] = 0.0
    table["vc_high"] = list(high)
    with pytest.raises(SimulationError, match="vc_high switched 4 times"):
        window_bench.figures(table, VDD)


def test_an_output_that_never_switches_fails():
    table = sweep()
    table["vc_low"] = list(np.zeros(len(table["time"])))
    with pytest.raises(SimulationError, match="vc_low switched 0 times"):
        window_bench.figures(table, VDD)


def test_an_output_stuck_between_levels_in_a_hold_fails():
    table = sweep()
    low = np.asarray(table["vc_low"])
    start, stop, _ = window_bench.holds(VDD)[2]
    time = np.asarray(table["time"])
    low[(time > (start + stop) / 2) & (time <= stop)] = VDD / 2 + 0.01
    table["vc_low"] = list(low)
    with pytest.raises(SimulationError, match="vc_low reads"):
        window_bench.figures(table, VDD)


def test_a_tap_that_moves_fails():
    table = sweep()
    table["top_tap"] = list(np.linspace(TOP, TOP + 0.001, len(table["time"])))
    with pytest.raises(SimulationError, match="top_tap moves"):
        window_bench.figures(table, VDD)


# the deck

def test_deck_resolves_its_includes(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = window_bench.deck(tmp_path, {"process": "tt", "vdd": VDD, "temp": 25, "rfactor": 1.0, "cfactor": 1.0,
                                        "cwire": 0.15e-15, "name": "tt"})
    includes = [line for line in text.split("\n") if line.lower().startswith(".include")]
    assert any(line.endswith('spice/window_comparator.sp"') for line in includes)
    assert all(Path(line.split('"')[1]).exists() for line in includes if '"' in line)
    assert text.startswith("* window comparator")


def test_a_seeded_deck_varies_only_the_comparator(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = window_bench.deck(tmp_path, {"vdd": VDD}, seed=3)
    varied = tmp_path / "varied_3.sp"
    assert f'.include "{varied.resolve()}"' in text
    assert 'spice/window_comparator.sp"' not in text
    assert 'spice/loop_filter.sp"' in text
    devices = [line for line in varied.read_text().split("\n") if line.startswith("N")]
    assert devices and all("delvtrand=" in line for line in devices)
    again = tmp_path / "again"
    again.mkdir()
    window_bench.deck(again, {"vdd": VDD}, seed=3)
    assert (again / "varied_3.sp").read_text() == varied.read_text()

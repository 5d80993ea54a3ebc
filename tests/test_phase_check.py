import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.spice import SimulationError  # noqa: E402
from benches import phase_check_bench as bench  # noqa: E402

VDD = 0.7
STEP = 0.25e-12


def rows(errors, trip_ps=20.0):
    return [{"error": error * 1e-12, "flag": abs(error) > trip_ps} for error in errors]


def pulse(time, rise, fall, edge=10e-12):
    """A trapezoid from 0 to VDD rising at rise and falling at fall (times at VDD / 2)."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((time - fall) / edge + 0.5, 0, 1)
    return VDD * (up - down)


def table_for(schedule, flags, glitch=None):
    """Waveforms of the bench's recorded nets for a schedule and the flag of each cycle."""
    stop = bench.START + len(schedule) * bench.PERIOD
    time = np.arange(0.0, stop, STEP)
    table = {"time": time}
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    phase_err = np.zeros_like(time)
    for index, (lead, flag) in enumerate(zip(schedule, flags)):
        moment = bench.START + index * bench.PERIOD
        ref += pulse(time, moment, moment + 0.4e-9)
        if lead is not None:
            fb += pulse(time, moment + lead, moment + lead + 0.4e-9)
        inside = (time >= moment + 0.1e-9) & (time < moment + bench.PERIOD + 0.1e-9)
        phase_err[inside] = VDD * flag
    if glitch is not None:
        phase_err[np.abs(time - glitch) < 20e-12] = VDD / 2
    table["ref_q"], table["fb_q"], table["phase_err"] = ref, fb, phase_err
    return table


# trip points

def test_trip_is_the_midpoint_of_the_last_clear_and_first_flagged_error():
    middle, half_step = bench.trip(rows([0, 12, 16, 18, 22, 26, 100]), 1)
    assert middle == pytest.approx(20e-12)
    assert half_step == pytest.approx(2e-12)


def test_trip_reads_early_errors_as_a_magnitude():
    middle, _ = bench.trip(rows([0, -14, -17, -23, -30, 12]), -1)
    assert middle == pytest.approx(20e-12)


def test_trip_ignores_errors_of_the_other_sign_and_lock_errors():
    data = rows([-40, -25, 4, 14, 18, 24]) + [{"error": 3e-12, "flag": True}]
    assert bench.trip(data, 1)[0] == pytest.approx(21e-12)


def test_trip_refuses_a_flag_that_is_not_monotonic():
    data = rows([12, 16, 24]) + [{"error": 14e-12, "flag": True}]
    with pytest.raises(SimulationError, match="not monotonic"):
        bench.trip(data, 1)


@pytest.mark.parametrize("errors", [[12, 16, 18], [22, 26, 40]])
def test_trip_refuses_a_sweep_that_does_not_cross(errors):
    with pytest.raises(SimulationError, match="does not flip"):
        bench.trip(rows(errors), 1)


def test_trip_skips_a_cycle_without_fb():
    data = rows([12, 24]) + [{"error": None, "flag": True}]
    assert bench.trip(data, 1)[0] == pytest.approx(18e-12)


# cycles

def test_cycles_reads_errors_and_flags():
    schedule = (0.0, 25e-12, -8e-12, None, 0.0)
    flags = (0, 1, 0, 1, 0)
    found = bench.cycles(table_for(schedule, flags), schedule, VDD)
    assert [row["flag"] for row in found] == [bool(flag) for flag in flags]
    assert found[1]["error"] == pytest.approx(25e-12, abs=0.05e-12)
    assert found[2]["error"] == pytest.approx(-8e-12, abs=0.05e-12)
    assert found[3]["error"] is None


def test_cycles_refuses_a_level_that_changes_within_a_cycle():
    schedule = (0.0, 25e-12, 0.0)
    table = table_for(schedule, (0, 1, 0))
    late = (table["time"] > bench.START + 2 * bench.PERIOD - 0.5e-9) & (table["time"] < bench.START + 2 * bench.PERIOD)
    table["phase_err"][late] = 0.0
    with pytest.raises(SimulationError, match="changes within cycle 1"):
        bench.cycles(table, schedule, VDD)


def test_cycles_refuses_a_level_between_the_rails():
    schedule = (0.0, 25e-12)
    table = table_for(schedule, (0, 1), glitch=bench.START + bench.PERIOD + bench.LOGIC_READ)
    with pytest.raises(SimulationError, match="between levels in cycle 1"):
        bench.cycles(table, schedule, VDD)


def test_cycles_refuses_an_fb_edge_that_the_schedule_does_not_have():
    schedule = (0.0, 10e-12)
    table = table_for(schedule, (0, 0))
    with pytest.raises(SimulationError, match="cycle 1"):
        bench.cycles(table, (0.0, None), VDD)


# edge shift

def shifted_table(shift, extra_edge=False):
    time = np.arange(0.0, 2e-9, STEP)
    table = {"time": time}
    for name in bench.PFD_OUTPUTS:
        complement = name.endswith("b")
        for chain, move in (("a", 0.0), ("b", shift)):
            wave = pulse(time, 0.5e-9 + move, 0.55e-9 + move)
            if extra_edge and chain == "b" and name == "dn":
                wave = wave + pulse(time, 1.5e-9, 1.55e-9)
            table[f"{name}_{chain}"] = VDD - wave if complement else wave
    return table


def test_edge_shift_reads_the_move_of_the_loaded_edges():
    moved, skew = bench.edge_shift(shifted_table(0.05e-12), VDD)
    assert moved == pytest.approx(0.05e-12, abs=0.005e-12)
    assert skew == pytest.approx(0.0, abs=0.005e-12)


def test_edge_shift_refuses_unpaired_edges():
    with pytest.raises(SimulationError, match="dn has"):
        bench.edge_shift(shifted_table(0.0, extra_edge=True), VDD)


# deck parameters

def test_bench_lines_mark_a_cycle_without_fb(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "prelude", lambda cells, folder: [])
    text = bench.bench_lines(tmp_path, (0.0, None, 20e-12), {"ctl": 0.1, "x": 0.17})
    assert ".param lead1=0 fb1=0" in text
    assert ".param lead2=2e-11 fb2=1" in text
    assert f".param lead{bench.SLOTS - 1}=0 fb{bench.SLOTS - 1}=1" in text
    assert "cycles=3" in text
    assert ".param bias_ctl=0.100000 bias_x=0.170000" in text


def test_bench_lines_refuse_a_schedule_longer_than_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "prelude", lambda cells, folder: [])
    with pytest.raises(ValueError):
        bench.bench_lines(tmp_path, (0.0,) * (bench.SLOTS + 1), {"ctl": 0.1, "x": 0.17})


def test_schedule_fits_the_deck_and_holds_one_cycle_without_fb():
    assert len(bench.SCHEDULE) <= bench.SLOTS
    assert bench.SCHEDULE.count(None) == 1
    assert bench.READS[-1] < bench.PERIOD - bench.PRESET

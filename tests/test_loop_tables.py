import numpy as np
import pytest

from analysis import spice
from benches import loop

VDD = 0.7
EDGE = 20e-12
STEP = 5e-12


def pulses(time, starts, width):
    """A train of pulses with EDGE ramps, high for width from each start."""
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, np.clip((time - start) / EDGE, 0, 1) - np.clip((time - start - width) / EDGE, 0, 1))
    return VDD * wave


def write_table(path, columns, time):
    """An ngspice wrdata table: a time column before every vector."""
    rows = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, rows, fmt="%.12e")


def slow_table(path, vectors, lead=5e-12, comparisons=3):
    """A deck started slow, read at its own width: ref_q from PUMP_ON on, fb_q lead later, and
    for every comparison an UP pulse of 40 ps and a DN pulse of 35 ps."""
    time = np.arange(0, loop.PUMP_ON + (comparisons + 0.6) * loop.TREF, STEP)
    refs = [loop.FIRST_EDGE + index * loop.TREF for index in range(1 + loop.PUMP_SETTLE + 1, 1 + loop.PUMP_SETTLE + 1 + comparisons)]
    columns = {name: np.zeros_like(time) for name in loop.SIGNALS | loop.LOGIC_SIGNALS}
    columns["ref_q"] = pulses(time, refs, 100e-12)
    columns["fb_q"] = pulses(time, [edge + lead for edge in refs], 100e-12)
    columns["up"] = pulses(time, refs, 40e-12)
    columns["dn"] = pulses(time, refs, 35e-12)
    columns["vctrl"] = np.full_like(time, 0.4)
    names = list(loop.SIGNALS) + list(loop.LOGIC_SIGNALS)
    write_table(path, [columns[name] for name in names][:len(vectors)], time)
    return refs


def test_slow_cycles_read_the_deck_width(tmp_path):
    # the slow deck carries the logic, so its table holds lock and lost beside the core's signals
    path = tmp_path / "deck_slow.txt"
    refs = slow_table(path, loop.recorded(True))
    cycles = loop.slow_cycles(path, VDD)
    assert len(cycles) == len(refs)
    for row in cycles:
        assert row["error"] == pytest.approx(5e-12, abs=0.2e-12)
        assert row["up"] == pytest.approx(40e-12, abs=1e-12)
        assert row["dn"] == pytest.approx(35e-12, abs=1e-12)
        assert row["vctrl"] == pytest.approx(0.4)


def test_slow_cycles_refuse_a_table_without_the_logic(tmp_path):
    path = tmp_path / "deck_slow.txt"
    slow_table(path, loop.recorded(False))
    with pytest.raises(spice.SimulationError, match="values"):
        loop.slow_cycles(path, VDD)


def test_slow_cycles_sign_of_a_late_ring(tmp_path):
    path = tmp_path / "deck_slow.txt"
    slow_table(path, loop.recorded(True), lead=-12e-12)
    assert all(row["error"] == pytest.approx(-12e-12, abs=0.2e-12) for row in loop.slow_cycles(path, VDD))

import argparse

import numpy as np
import pytest

from benches import loop


def rising_edges(line):
    """Times at which the PWL of vref starts to rise to {vdd}."""
    words = line.split("pwl(")[1].rstrip(")").split()
    points = list(zip(words[0::2], words[1::2]))
    return [float(start) for (_, value), (start, before) in zip(points[1:], points[:-1])
            if value == "{vdd}" and before == "0"]


def test_gap_removes_exactly_the_named_periods():
    stop = loop.LAUNCH + 40 * loop.TREF
    full = rising_edges(loop.reference(stop, False)[0])
    edge = loop.comparison_edge(24)
    gapped = rising_edges(loop.reference(stop, False, {edge, edge + 1})[0])
    missing = sorted(set(np.round(full, 15)) - set(np.round(gapped, 15)))
    assert missing == pytest.approx([loop.FIRST_EDGE + edge * loop.TREF, loop.FIRST_EDGE + (edge + 1) * loop.TREF])


def test_comparison_edge_follows_the_step_schedule():
    # the step moves every edge from comparison STEP_CYCLE on
    edge = loop.comparison_edge(loop.STEP_CYCLE)
    assert loop.reference_edge(edge) - loop.reference_edge(edge - 1) == pytest.approx(loop.TREF + loop.STEP)
    # the first comparison is the first edge after the pump is released
    assert loop.FIRST_EDGE + loop.comparison_edge(1) * loop.TREF > loop.PUMP_ON
    assert loop.FIRST_EDGE + loop.comparison_edge(0) * loop.TREF < loop.PUMP_ON


def test_gap_spec():
    assert loop.gap_spec("24,1") == (24, 1)
    for text in ("24", "1,1", "24,0", "a,b"):
        with pytest.raises(argparse.ArgumentTypeError):
            loop.gap_spec(text)


def gap_rows(locks):
    return [{"lock": level, "lost": 0} for level in locks]


def test_gap_verdict_needs_lock_before_the_gap():
    # lock never rose: its level is low after the gap too, which must not read as a fall
    verdict = loop.gap_verdict(gap_rows([0] * 50), 22)
    assert verdict["lock_before_gap"] == 0
    assert verdict["lock_fell"] == 1
    assert not verdict["passed"]

    # lock rose at comparison 25 and fell 6 comparisons after a gap at 28
    locks = [0] * 24 + [1] * 9 + [0] * 17
    verdict = loop.gap_verdict(gap_rows(locks), 28)
    assert verdict["lock_before_gap"] == 1
    assert verdict["lock_first_cycle"] == 25
    assert verdict["lock_fall_after_gap"] == 6
    assert verdict["passed"]


def test_gap_verdict_fails_when_lock_holds_or_rises_late():
    held = [0] * 24 + [1] * 26
    assert not loop.gap_verdict(gap_rows(held), 28)["passed"]
    # lock rising in the comparison of the gap is not lock before it
    late = [0] * 27 + [1] * 3 + [0] * 20
    assert not loop.gap_verdict(gap_rows(late), 28)["passed"]
    with pytest.raises(ValueError):
        loop.gap_verdict(gap_rows([1] * 10), 28)

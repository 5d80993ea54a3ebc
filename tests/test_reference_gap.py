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

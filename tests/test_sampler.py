import re

import pytest

from benches import sampler_bench as bench


def times(text):
    words = text.split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


@pytest.mark.parametrize("first", [0, 1])
def test_fb_falls_near_each_reference_edge_and_rises_half_a_period_later(first):
    moments, levels = times(bench.fb_source(1e-12, 0.7, 5e-12, first))
    falls = [moments[index] for index in range(1, len(moments) - 1) if levels[index] == 0.7 and levels[index + 1] == 0.0]
    assert len(falls) == len(bench.SHIFTS) - first
    for cycle, fall in enumerate(falls, first):
        edge = bench.cycle_start(cycle, first)
        assert fall - edge == pytest.approx(-bench.FB_LEAD + 6e-12 + bench.SHIFTS[cycle], abs=1e-15)
        # fb is low for most of half a period, so the latch settles before the next edge
        assert edge + bench.PERIOD / 2 - fall > 0.3 * bench.PERIOD


def test_reads_fall_inside_their_cycle(tmp_path, monkeypatch):
    monkeypatch.setenv("MDLL_CORNER", "tt")
    deck = bench.deck(0.0, 0.0, tmp_path)
    stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M)[1])
    for cycle in bench.TESTED:
        read = float(re.search(rf"^\.meas tran early{cycle} find v\(early\) at=(\S+)", deck, re.M)[1])
        assert bench.cycle_start(cycle, 1) < read < bench.cycle_start(cycle + 1, 1) < stop + bench.PERIOD
    assert stop == pytest.approx(bench.cycle_start(4, 1) + bench.PERIOD / 2 + 0.2e-9, rel=1e-4)

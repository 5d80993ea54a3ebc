import math

import pytest

from analysis import ring


def band(frequency_at_bottom, slope):
    """Five points from 0.15 V to 0.55 V with a constant K of slope per volt."""
    return [(0.15 + 0.1 * i, frequency_at_bottom * math.exp(slope * 0.1 * i)) for i in range(5)]


def linear(bottom, top):
    return [(0.15 + 0.1 * i, bottom + (top - bottom) * i / 4) for i in range(5)]


def test_overlap_of_known_bands():
    table = {0: linear(4.0e9, 5.0e9), 1: linear(3.2e9, 4.2e9)}
    assert ring.overlap_pct(table) == pytest.approx(20.0)


def test_overlap_uses_narrower_band():
    table = {0: linear(4.0e9, 6.0e9), 1: linear(3.5e9, 4.5e9)}
    assert ring.overlap_pct(table) == pytest.approx(50.0)


def test_overlap_worst_pair_in_either_order():
    good, bad = linear(3.0e9, 4.0e9), linear(2.5e9, 3.1e9)
    first = {0: linear(3.8e9, 4.8e9), 1: good, 2: bad}
    second = {0: linear(4.2e9, 4.6e9), 1: linear(3.0e9, 4.2e9), 2: linear(2.2e9, 3.2e9)}
    assert ring.overlap_pct(first) == pytest.approx(100.0 * (3.1 - 3.0) / 0.6)
    assert ring.overlap_pct(second) == pytest.approx(0.0)


def test_gap_gives_negative_overlap():
    table = {0: linear(4.0e9, 5.0e9), 1: linear(3.0e9, 3.8e9)}
    assert ring.overlap_pct(table) == pytest.approx(-25.0)


def test_low_and_high_pick_extremes_in_either_order():
    for table in ({0: linear(4.0e9, 5.5e9), 1: linear(2.7e9, 4.2e9)},
                  {0: linear(2.7e9, 4.2e9), 1: linear(4.0e9, 5.5e9)}):
        assert ring.f_low(table) == pytest.approx(2.7e9)
        assert ring.f_high(table) == pytest.approx(5.5e9)


def test_k_of_exponential_band():
    table = {3: band(4.0e9, 0.75)}
    assert ring.k_per_volt(table, 3) == pytest.approx(0.75, rel=2e-3)


def test_k_of_falling_band_is_negative():
    table = {0: band(4.0e9, -0.5)}
    assert ring.k_per_volt(table, 0) == pytest.approx(-0.5, rel=2e-3)


def test_k_uses_middle_not_ends():
    points = linear(4.0e9, 5.0e9)
    points[0] = (0.15, 1.0e9)
    assert ring.k_per_volt({0: points}, 0) == pytest.approx(2.5e9 / 4.5e9)


def test_pick_band_and_interpolated_control():
    table = {0: linear(4.6e9, 5.6e9), 1: linear(3.8e9, 4.8e9), 2: linear(2.6e9, 3.6e9)}
    band, vctrl = ring.pick(table, 5.0e9, 0.0)
    assert band == 0
    assert vctrl == pytest.approx(0.15 + 0.4 * 0.4)
    band, vctrl = ring.pick(table, 3.0e9, 0.0)
    assert band == 2
    assert vctrl == pytest.approx(0.15 + 0.4 * 0.4)


def test_pick_runs_fast_by_the_lead():
    table = {0: linear(4.0e9, 6.0e9)}
    _, on_time = ring.pick(table, 5.0e9, 0.0)
    _, early = ring.pick(table, 5.0e9, 20.0)
    wanted = 20 / (4e-9 - 20e-12)
    assert early > on_time
    assert early == pytest.approx(0.15 + 0.4 * (wanted - 4.0e9) / 2.0e9)


def test_pick_outside_band_raises():
    with pytest.raises(ValueError):
        ring.pick({0: linear(4.0e9, 4.5e9)}, 5.0e9, 0.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_non_finite_or_missing_value_raises(bad):
    table = {0: linear(4.0e9, 5.0e9), 1: linear(3.2e9, 4.2e9)}
    table[1][2] = (0.35, bad)
    for function in (ring.overlap_pct, ring.f_low, ring.f_high):
        with pytest.raises(ValueError):
            function(table)
    with pytest.raises(ValueError):
        ring.k_per_volt(table, 1)
    with pytest.raises(ValueError):
        ring.pick(table, 4.0e9, 0.0)


def test_missing_point_or_band_raises():
    with pytest.raises(ValueError):
        ring.overlap_pct({0: linear(4.0e9, 5.0e9), 1: [(0.15, 3.0e9)]})
    with pytest.raises(ValueError):
        ring.k_per_volt({0: linear(4.0e9, 5.0e9)}, 2)
    with pytest.raises(ValueError):
        ring.f_low({})


def test_overlap_frequency_is_a_share_of_the_overlap_middle():
    table = {0: [(0.15, 3.0e9), (0.55, 4.0e9)], 1: [(0.15, 3.8e9), (0.55, 5.0e9)]}
    assert ring.overlap_frequency_pct(table) == pytest.approx(100 * 0.2 / 3.9)


def test_overlap_frequency_takes_the_worst_pair_in_either_order():
    wide = {0: [(0.15, 3.0e9), (0.55, 4.0e9)], 1: [(0.15, 3.5e9), (0.55, 5.0e9)]}
    narrow = {0: [(0.15, 3.0e9), (0.55, 3.6e9)], 1: [(0.15, 3.5e9), (0.55, 5.0e9)]}
    for first, second in ((wide, narrow), (narrow, wide)):
        merged = {0: first[0], 1: first[1], 2: [(0.15, 4.9e9), (0.55, 6.0e9)]}
        assert ring.overlap_frequency_pct(merged) == pytest.approx(100 * 0.1 / 4.95)
    assert ring.overlap_frequency_pct(narrow) == pytest.approx(100 * 0.1 / 3.55)


def test_control_steps_from_the_run(monkeypatch):
    from benches import ring as ring_bench

    monkeypatch.delenv("SIGNOFF_CONTROL_STEPS", raising=False)
    assert ring_bench.control_steps() == ring_bench.STEPS
    monkeypatch.setenv("SIGNOFF_CONTROL_STEPS", "2.0")
    assert ring_bench.control_steps() == 2
    assert ring_bench.window(0.7, 2) == [0.15, 0.55]


@pytest.mark.parametrize("text", ["", "two", "1", "2.5", "6", "nan", "inf"])
def test_control_steps_refuses_a_bad_value(monkeypatch, text):
    from benches import ring as ring_bench

    monkeypatch.setenv("SIGNOFF_CONTROL_STEPS", text)
    with pytest.raises(ValueError):
        ring_bench.control_steps()

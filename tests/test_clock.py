import math

import numpy as np
import pytest

from analysis import clock

PERIOD = 400e-12
FREF = 250e6
PS = 1e-12


def ideal(count, period=PERIOD, start=1e-9):
    return start + period * np.arange(count)


def square(duty, period=PERIOD, cycles=8, steps=400, slew=10e-12):
    """A 0.7 V clock with linear edges, sampled finely."""
    time = np.linspace(0, cycles * period, cycles * steps + 1)
    phase = np.mod(time, period)
    high = duty * period
    ramp_up = np.clip(phase / slew, 0, 1)
    ramp_down = np.clip((phase - high) / slew, 0, 1)
    return time, 0.7 * (ramp_up - ramp_down)


# crossings

def test_crossings_interpolates_each_edge():
    time = [0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [0, 0.7, 0.7, 0.0, 0.0]
    assert clock.crossings(time, values, 0.35, "rise") == pytest.approx([0.5e-9], abs=1e-18)
    assert clock.crossings(time, values, 0.35, "fall") == pytest.approx([2.5e-9], abs=1e-18)
    assert clock.crossings(time, values, 0.175, "fall") == pytest.approx([2.75e-9], abs=1e-18)


@pytest.mark.parametrize("time, values", [
    ([0], [0]),
    ([0, 1e-9, 1e-9], [0, 0.7, 0]),
    ([0, 2e-9, 1e-9], [0, 0.7, 0]),
    ([0, 1e-9, 2e-9], [0, float("nan"), 0]),
    ([0, 1e-9, 2e-9], [0, 0.7]),
    (None, [0, 0.7]),
    ("0 1", [0, 0.7]),
    ([0, 1e-9], ["low", "high"]),
])
def test_crossings_rejects_garbled_waveforms(time, values):
    with pytest.raises(ValueError):
        clock.crossings(time, values, 0.35, "rise")


def test_crossings_rejects_unknown_edge_and_level():
    with pytest.raises(ValueError, match="edge"):
        clock.crossings([0, 1e-9], [0, 0.7], 0.35, "rising")
    with pytest.raises(ValueError, match="level"):
        clock.crossings([0, 1e-9], [0, 0.7], None, "rise")


# frequency and duty cycle

def test_frequency_of_a_2p5_ghz_clock():
    assert clock.frequency(ideal(21)) == pytest.approx(2.5e9, rel=1e-9)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], None, [1e-9, float("inf")]])
def test_frequency_rejects_short_or_garbled_edges(edges):
    with pytest.raises(ValueError):
        clock.frequency(edges)


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty_cycle_from_a_waveform(duty):
    time, values = square(duty)
    rises = clock.crossings(time, values, 0.35, "rise")
    falls = clock.crossings(time, values, 0.35, "fall")
    assert clock.duty_pct(rises, falls) == pytest.approx(100 * duty, abs=0.01)
    assert clock.duty_pct(falls, rises) == pytest.approx(100 * (1 - duty), abs=0.01)


def test_duty_cycle_ignores_edges_outside_whole_periods():
    rises = ideal(4)
    falls = np.concatenate([[rises[0] - 0.3 * PERIOD], rises + 0.4 * PERIOD])
    assert clock.duty_pct(rises, falls) == pytest.approx(40.0, abs=1e-6)


def test_duty_cycle_rejects_a_missing_or_extra_fall():
    rises = ideal(4)
    falls = rises[:-1] + 0.4 * PERIOD
    with pytest.raises(ValueError, match="0 falls"):
        clock.duty_pct(rises, np.delete(falls, 1))
    with pytest.raises(ValueError, match="2 falls"):
        clock.duty_pct(rises, np.sort(np.append(falls, falls[1] + 0.1 * PERIOD)))
    with pytest.raises(ValueError):
        clock.duty_pct(rises, [])


# time-interval error

@pytest.mark.parametrize("shift", [3 * PS, -3 * PS])
def test_one_displaced_edge_sets_tie(shift):
    edges = ideal(40)
    edges[17] += shift
    error = clock.tie(edges, PERIOD)
    assert clock.tie_pp(edges, PERIOD) == pytest.approx(3 * PS, abs=1e-16)
    assert error[17] - error[16] == pytest.approx(shift, abs=1e-16)
    assert error.mean() == pytest.approx(0, abs=1e-18)


def test_tie_rejects_the_wrong_clock():
    with pytest.raises(ValueError, match="no clock"):
        clock.tie(ideal(10, 2 * PERIOD), PERIOD)
    with pytest.raises(ValueError, match="no clock"):
        clock.tie(np.delete(ideal(10), 4), PERIOD)
    with pytest.raises(ValueError, match="period"):
        clock.tie(ideal(10), 0)
    with pytest.raises(ValueError):
        clock.tie_pp([1e-9], PERIOD)


# reference spur

@pytest.mark.parametrize("per_reference", [6, 10])
def test_sawtooth_spur(per_reference):
    period = 1 / (FREF * per_reference)
    size = 5 * PS
    edges = ideal(8 * per_reference, period)
    edges += size * (np.arange(edges.size) % per_reference) / per_reference
    expected = 20 * math.log10(size / period)
    assert clock.spur_dbc(edges, period, FREF) == pytest.approx(expected, abs=0.5)


def test_sinusoidal_spur_and_its_sign_and_harmonics():
    edges = ideal(80)
    peak = 1 * PS
    for sign in (1, -1):
        wobble = edges + sign * peak * np.sin(2 * np.pi * FREF * edges + 0.3)
        expected = 20 * math.log10(math.pi * peak / PERIOD)
        assert clock.spur_dbc(wobble, PERIOD, FREF) == pytest.approx(expected, abs=0.01)
    harmonic = edges + 4 * PS * np.sin(4 * np.pi * FREF * edges) + peak * np.sin(2 * np.pi * FREF * edges)
    assert clock.spur_dbc(harmonic, PERIOD, FREF) == pytest.approx(expected, abs=0.01)


def test_spur_uses_whole_reference_periods_only():
    edges = ideal(85)
    edges += 1 * PS * np.sin(2 * np.pi * FREF * edges)
    expected = 20 * math.log10(math.pi * PS / PERIOD)
    assert clock.spur_dbc(edges, PERIOD, FREF) == pytest.approx(expected, abs=0.05)


def test_spur_rejects_short_or_unsampled_records():
    with pytest.raises(ValueError, match="whole number"):
        clock.spur_dbc(ideal(9), PERIOD, FREF)
    with pytest.raises(ValueError, match="half the clock rate"):
        clock.spur_dbc(ideal(20), PERIOD, 1 / (2 * PERIOD))
    with pytest.raises(ValueError, match="fref"):
        clock.spur_dbc(ideal(20), PERIOD, -FREF)


# detector errors and lock figures

def test_detector_errors_sign():
    ref = ideal(10, 4e-9)
    assert clock.detector_errors(ref, ref - 20 * PS) == pytest.approx(np.full(10, -20 * PS), abs=1e-18)
    assert clock.detector_errors(ref, ref + 20 * PS) == pytest.approx(np.full(10, 20 * PS), abs=1e-18)


@pytest.mark.parametrize("early, late, expected", [(10, 30, -10), (30, 10, 10)])
def test_detector_pairs_the_nearest_fb_edge(early, late, expected):
    ref = ideal(4, 4e-9)
    fb = np.sort(np.concatenate([ref - early * PS, ref + late * PS]))
    assert clock.detector_errors(ref, fb) == pytest.approx(np.full(4, expected * PS), abs=1e-18)


def test_detector_rejects_unpaired_edges():
    ref = ideal(6, 4e-9)
    with pytest.raises(ValueError, match="no fb edge"):
        clock.detector_errors(ref, np.delete(ref + 20 * PS, 3))
    with pytest.raises(ValueError, match="no fb edge"):
        clock.detector_errors(ref, ref + 2.1e-9)
    with pytest.raises(ValueError):
        clock.detector_errors(ref[:1], ref[:1])
    with pytest.raises(ValueError):
        clock.detector_errors(ref, [])


@pytest.mark.parametrize("order", [1, -1])
def test_lock_wander_over_the_last_cycles(order):
    window = order * np.linspace(-2, 3, 16) * PS
    errors = np.concatenate([[-50 * PS, 40 * PS], window])
    assert clock.lock_wander(errors) == pytest.approx(5 * PS, abs=1e-18)
    assert clock.lock_wander(errors, cycles=17) == pytest.approx(40 * PS - window.min(), abs=1e-18)


def test_lock_wander_and_start_error_reject_short_input():
    with pytest.raises(ValueError, match="at least 16"):
        clock.lock_wander(np.zeros(15))
    with pytest.raises(ValueError, match="cycles"):
        clock.lock_wander(np.zeros(20), cycles=1)
    with pytest.raises(ValueError):
        clock.start_error([])
    with pytest.raises(ValueError):
        clock.start_error(None)


@pytest.mark.parametrize("first", [-25 * PS, 25 * PS])
def test_start_error_is_the_first_magnitude(first):
    assert clock.start_error([first, 40 * PS, -3 * PS]) == pytest.approx(25 * PS, abs=1e-18)


# injected cycle

def injected_clock(count, shift, cycles=4, delay=0.0):
    """Edges of a ring restarted every count periods, the edge after each injection moved by shift."""
    edges = ideal(count * cycles + 1)
    injections = edges[count::count] - 0.3 * PERIOD - delay
    moved = edges.copy()
    moved[count::count] += shift
    return moved, injections


@pytest.mark.parametrize("shift", [-4 * PS, 2 * PS])
def test_inject_error_of_a_displaced_edge(shift):
    count = 10
    edges, injections = injected_clock(count, shift)
    # the period into the moved edge grows by shift and the one after it shrinks by shift
    expected = shift + shift / (count - 1)
    errors = clock.inject_error(edges, injections[1:], count)
    assert errors == pytest.approx(np.full(errors.size, expected), abs=1e-17)


def test_inject_error_with_one_displaced_edge_only():
    count = 8
    edges = ideal(40)
    edges[16] += 3 * PS
    injections = [edges[16] - 0.2 * PERIOD]
    assert clock.inject_error(edges, injections, count) == pytest.approx([3 * PS], abs=1e-17)


def test_inject_error_delay_picks_a_later_edge():
    count = 10
    edges, injections = injected_clock(count, 5 * PS, delay=PERIOD)
    late = clock.inject_error(edges, injections[1:], count, delay=PERIOD)
    early = clock.inject_error(edges, injections[1:], count)
    assert late == pytest.approx(np.full(late.size, 5 * PS * count / (count - 1)), abs=1e-17)
    assert early == pytest.approx(np.zeros(early.size), abs=1e-17)


def test_inject_error_rejects_short_or_garbled_input():
    edges, injections = injected_clock(10, 1 * PS)
    with pytest.raises(ValueError, match="fewer than 10"):
        clock.inject_error(edges, [edges[3]], 10)
    with pytest.raises(ValueError, match="no ring edge"):
        clock.inject_error(edges, [edges[-1] + PS], 10)
    with pytest.raises(ValueError, match="count"):
        clock.inject_error(edges, injections[1:], 1)
    with pytest.raises(ValueError, match="count"):
        clock.inject_error(edges, injections[1:], 10.0)
    with pytest.raises(ValueError):
        clock.inject_error(edges, [], 10)
    with pytest.raises(ValueError):
        clock.inject_error(edges[::-1], injections[1:], 10)
    with pytest.raises(ValueError):
        clock.inject_error(None, injections[1:], 10)


# sampler offset

@pytest.mark.parametrize("lag", [-2.5 * PS, 1.5 * PS])
def test_sampler_offset_is_fb_minus_ref_for_each_cycle(lag):
    ref = ideal(5, 4e-9)
    fb = np.sort(np.concatenate([ref + lag, ref + 1e-9]))
    assert clock.sampler_offset(ref, fb) == pytest.approx(np.full(5, lag), abs=1e-18)


def test_sampler_offset_rejects_missing_edges():
    ref = ideal(5, 4e-9)
    with pytest.raises(ValueError, match="no fb edge"):
        clock.sampler_offset(ref, np.delete(ref, 2))
    with pytest.raises(ValueError):
        clock.sampler_offset(ref, None)


# period over the count

def counted_clock(pattern, cycles=3):
    periods = np.tile(pattern, cycles)
    edges = np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])
    marks = edges[::len(pattern)][:cycles + 1] + 0.25 * PERIOD
    return edges, marks


@pytest.mark.parametrize("order", [1, -1])
def test_period_by_count_reads_each_position(order):
    pattern = PERIOD + order * np.array([0.0, 1.0, 2.0, -1.0, 0.5, 0.0]) * PS
    edges, marks = counted_clock(pattern)
    assert clock.period_by_count(edges, marks, 6) == pytest.approx(pattern, abs=1e-18)
    assert clock.pattern_pp(edges, marks, 6) == pytest.approx(3 * PS, abs=1e-18)


def test_period_by_count_rejects_a_wrong_count():
    edges, marks = counted_clock(np.full(6, PERIOD))
    with pytest.raises(ValueError, match="not 5"):
        clock.period_by_count(edges, marks, 5)
    with pytest.raises(ValueError, match="no whole count cycle"):
        clock.period_by_count(edges[:4], marks, 6)
    with pytest.raises(ValueError):
        clock.period_by_count(edges, marks[:1], 6)
    with pytest.raises(ValueError, match="count"):
        clock.pattern_pp(edges, marks, True)

import math

import numpy as np
import pytest

from analysis import fit, transfer

FREF = 250e6
STEP = 10.0
BEFORE = 20


def loop_errors(g, m, step=STEP, settled=0.6, cycles=260, start=0.0):
    """Detector errors of e(k+1) = (1 - g - m) e(k) + m e(k - 1) with a reference step at BEFORE.

    The ring's N periods move by -g e(k) through the pump and by -m (e(k) - e(k - 1)) through
    the memory of the injected period; start is the first cycle's distance from settled.
    """
    period, previous, errors = start, 0.0, []
    for k in range(cycles):
        error = period - (step if k == BEFORE else 0.0)
        errors.append(settled + error)
        period += -(g + m) * error + m * previous
        previous = error
    return errors


def closed_form(g, m, frequencies):
    z = np.exp(2j * np.pi * np.asarray(frequencies) / FREF)
    return ((g + m) / z - m / z**2) / (1 - (1 - g - m) / z - m / z**2)


def first_order_corner(g):
    return FREF / (2 * math.pi) * math.acos(1 - g * g / (2 * (1 - g)))


@pytest.mark.parametrize("g", [0.05, 0.15, 0.3])
def test_first_order_loop(g):
    result = transfer.analyse(loop_errors(g, 0.0), BEFORE, STEP, 0.6, FREF)
    # against |H(10 kHz)|, a little below H(0) = 1 for a slow loop
    assert result["bw_hz"] == pytest.approx(first_order_corner(g), rel=1e-4)
    assert result["peaking_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["transfer_low"] == pytest.approx(1.0, abs=1e-4)
    assert result["root_slow"] == pytest.approx(1 - g, abs=1e-6)
    assert result["root_alt"] == 0.0


def test_first_order_corner_values():
    # 7.19 MHz at g = 0.165 against 7.17 MHz from -ln(1 - g) fref / (2 pi)
    assert first_order_corner(0.165) / 1e6 == pytest.approx(7.194, abs=0.001)
    result = transfer.analyse(loop_errors(0.165, 0.0), BEFORE, STEP, 0.6, FREF)
    assert result["bw_hz"] / 1e6 == pytest.approx(7.194, abs=0.001)


def test_second_order_loop_gives_both_roots():
    g, m = 0.15, 0.4
    result = transfer.analyse(loop_errors(g, m), BEFORE, STEP, 0.6, FREF)
    # z^2 - (1 - g - m) z - m = 0
    assert result["root_slow"] == pytest.approx(0.896286, abs=1e-4)
    assert result["root_alt"] == pytest.approx(-0.446286, abs=1e-4)
    assert result["root_fit_rms"] < 1e-6

    grid = transfer.frequency_grid(FREF)
    exact = np.abs(closed_form(g, m, grid))
    corner = grid[np.nonzero(exact < exact[0] / math.sqrt(2))[0][0]]
    assert result["bw_hz"] == pytest.approx(corner, rel=2e-3)
    assert result["bw_hz"] / 1e6 == pytest.approx(5.006, abs=0.01)
    # |H| never rises above its low-frequency value, and ends at (g + 2m) / (2 - g - 2m)
    assert result["peaking_db"] == pytest.approx(0.0, abs=1e-9)
    top = abs(transfer.transfer(result["response"], [FREF / 2], FREF)[0])
    assert top == pytest.approx(0.95 / 1.05, rel=1e-6)
    assert result["half_rate_db"] == pytest.approx(20 * math.log10(0.95 / 1.05), abs=1e-4)


def test_second_order_loop_peaks_at_half_the_reference():
    g, m = 0.15, 0.6
    result = transfer.analyse(loop_errors(g, m, cycles=400), BEFORE, STEP, 0.6, FREF)
    assert result["root_slow"] == pytest.approx(0.909608, abs=1e-4)
    assert result["root_alt"] == pytest.approx(-0.659608, abs=1e-4)
    assert result["peaking_db"] == pytest.approx(20 * math.log10(1.35 / 0.65), abs=1e-3)
    assert result["peaking_db"] == pytest.approx(6.348, abs=0.001)


@pytest.mark.parametrize("g", [0.05, 0.1, 0.15, 0.222])
def test_no_memory_matches_the_slow_mode_figure(g):
    # the exact corner exceeds -ln(1 - g) fref / (2 pi) by under 1 % up to g = 0.25
    errors = loop_errors(g, 0.0)
    slow_mhz = fit.bandwidth_mhz(fit.gain_from_step(errors, BEFORE, 0.6), FREF / 1e6)
    result = transfer.analyse(errors, BEFORE, STEP, 0.6, FREF)
    assert result["bw_hz"] / 1e6 == pytest.approx(slow_mhz, rel=0.01)
    assert result["bw_hz"] / 1e6 > slow_mhz


def test_a_late_and_an_early_reference_give_the_same_transfer():
    late = transfer.analyse(loop_errors(0.15, 0.4, step=10.0), BEFORE, 10.0, 0.6, FREF)
    early = transfer.analyse(loop_errors(0.15, 0.4, step=-10.0), BEFORE, -10.0, 0.6, FREF)
    for name in ("bw_hz", "peaking_db", "root_slow", "root_alt"):
        assert early[name] == pytest.approx(late[name], abs=1e-6)
    # the ring follows the step: its phase ends where the reference went
    assert np.cumsum(late["response"])[-1] == pytest.approx(1.0, abs=1e-9)


def test_baseline_run_removes_a_start_that_has_not_settled():
    errors = loop_errors(0.15, 0.4, start=3.0)
    baseline = loop_errors(0.15, 0.4, step=0.0, start=3.0)
    result = transfer.analyse(errors, BEFORE, STEP, baseline, FREF)
    settled = transfer.analyse(loop_errors(0.15, 0.4), BEFORE, STEP, 0.6, FREF)
    assert result["bw_hz"] == pytest.approx(settled["bw_hz"], rel=1e-9)
    assert result["root_alt"] == pytest.approx(-0.446286, abs=1e-4)


def test_runs_that_differ_before_the_step_fail():
    baseline = loop_errors(0.15, 0.4, step=0.0)
    baseline[5] += 0.1
    with pytest.raises(ValueError, match="before the step"):
        transfer.analyse(loop_errors(0.15, 0.4), BEFORE, STEP, baseline, FREF)


def test_a_response_that_outlasts_the_run_fails():
    with pytest.raises(ValueError, match="died out"):
        transfer.analyse(loop_errors(0.02, 0.0, cycles=120), BEFORE, STEP, 0.6, FREF)


def test_a_wrong_settled_offset_fails():
    # 0.01 ps of offset over 240 cycles moves H(10 kHz) by 0.24
    with pytest.raises(ValueError, match="not within"):
        transfer.analyse(loop_errors(0.15, 0.0), BEFORE, STEP, 0.59, FREF)


@pytest.mark.parametrize("step", [0.0, float("nan"), "10 ps", None])
def test_garbled_step_fails(step):
    with pytest.raises(ValueError):
        transfer.impulse_response(loop_errors(0.15, 0.0), BEFORE, step, 0.6)


def test_short_or_garbled_errors_fail():
    with pytest.raises(ValueError):
        transfer.analyse(loop_errors(0.15, 0.0, cycles=40), BEFORE, STEP, 0.6, FREF)
    errors = loop_errors(0.15, 0.0)
    errors[30] = float("nan")
    with pytest.raises(ValueError):
        transfer.analyse(errors, BEFORE, STEP, 0.6, FREF)
    with pytest.raises(ValueError):
        transfer.impulse_response(errors[:10], BEFORE, STEP, 0.6)

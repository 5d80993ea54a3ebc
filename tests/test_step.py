import numpy as np
import pytest

from analysis import step

PS = 1e-12
STEP = 20 * PS
LIMIT_PCT = 20


def first_order(gain, offset=0.0, settled=20, after=20, step_size=STEP):
    """Detector errors of an injected loop with gain a cycle, locked at offset, stepped once.

    The reference period that holds the step is longer by step_size, so that cycle's
    error drops by step_size and the pump then pulls the ring back by gain a cycle.
    """
    excess, errors = offset, []
    for cycle in range(settled + 1 + after):
        error = excess - (step_size if cycle == settled else 0.0)
        errors.append(error)
        excess -= gain * (error - offset)
    return errors


def test_step_cycle_is_the_stretched_period():
    errors = first_order(0.165)
    assert step.step_cycle(errors, STEP) == 20
    assert errors[20] == pytest.approx(-STEP)


def test_step_cycle_follows_the_step_sign():
    errors = first_order(0.165, step_size=-STEP)
    assert step.step_cycle(errors, -STEP) == 20
    with pytest.raises(ValueError, match="half"):
        step.step_cycle(errors, STEP)


def test_identical_loops_agree():
    errors = first_order(0.165)
    assert step.step_error_pct(errors, errors, STEP) == pytest.approx(0, abs=1e-9)


def test_offsets_are_subtracted_from_each_run():
    transistor = first_order(0.165, offset=3 * PS)
    model = first_order(0.165, offset=-1 * PS)
    assert step.step_error_pct(transistor, model, STEP) == pytest.approx(0, abs=1e-6)


def test_known_gain_error():
    # peaks are 20 g ps in the first cycle after the step
    transistor = first_order(0.2)
    model = first_order(0.15)
    expected = 100 * max(abs(0.2 * 0.8 ** n - 0.15 * 0.85 ** n) for n in range(16)) / 0.2
    assert step.step_error_pct(transistor, model, STEP) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(25.0, rel=1e-6)


def test_peak_is_the_transistors_own():
    small, large = first_order(0.1), first_order(0.2)
    assert step.step_error_pct(small, large, STEP) == pytest.approx(100.0, rel=1e-6)
    assert step.step_error_pct(large, small, STEP) == pytest.approx(50.0, rel=1e-6)


def test_zero_pump_gain_fails_the_limit():
    transistor = first_order(0.165)
    assert step.step_error_pct(transistor, first_order(0.0), STEP) > LIMIT_PCT


def test_doubled_pump_gain_fails_the_limit():
    transistor = first_order(0.165)
    assert step.step_error_pct(transistor, first_order(0.33), STEP) > LIMIT_PCT


def test_nearby_gain_meets_the_limit():
    transistor = first_order(0.165)
    assert step.step_error_pct(transistor, first_order(0.18), STEP) < LIMIT_PCT


def test_given_indices_are_used():
    transistor = first_order(0.165)
    model = [0.0] * 5 + first_order(0.165)
    assert step.step_error_pct(transistor, model, STEP, transistor_index=20, model_index=25) == \
        pytest.approx(0, abs=1e-9)
    assert step.step_error_pct(transistor, model, STEP, transistor_index=20, model_index=24) > LIMIT_PCT


@pytest.mark.parametrize("transistor, model", [
    (None, first_order(0.165)),
    (first_order(0.165), None),
    (first_order(0.165), "errors"),
    (first_order(0.165), [[0.0, 1.0]]),
    (first_order(0.165), first_order(0.165)[:-1] + [float("nan")]),
])
def test_missing_or_garbled_input_fails(transistor, model):
    with pytest.raises(ValueError):
        step.step_error_pct(transistor, model, STEP)


def test_short_input_fails():
    transistor = first_order(0.165)
    with pytest.raises(ValueError, match="follow"):
        step.step_error_pct(transistor, first_order(0.165, after=10), STEP)
    with pytest.raises(ValueError, match="settled"):
        step.step_error_pct(transistor, first_order(0.165, settled=8), STEP)
    with pytest.raises(ValueError):
        step.step_error_pct(transistor, [], STEP)


def test_bad_step_fails():
    errors = first_order(0.165)
    for bad in (None, 0.0, "20p", float("inf")):
        with pytest.raises(ValueError):
            step.step_error_pct(errors, errors, bad)


def test_flat_transistor_response_fails():
    flat = [0.0] * 20 + [-STEP] + [0.0] * 20
    with pytest.raises(ValueError, match="no response"):
        step.step_error_pct(flat, first_order(0.165), STEP)

import pytest

from benches import loop


def response(slow, alt, cycles=17, offset=0.3e-12):
    # e(k+1) = (slow + alt) e(k) - slow alt e(k-1), from a 20 ps step
    errors = [20e-12, 20e-12 * (slow + alt) * 0.5]
    while len(errors) < cycles:
        errors.append((slow + alt) * errors[-1] - slow * alt * errors[-2])
    return [error + offset for error in errors]


def test_model_roots_come_from_the_model_side():
    found = loop.step_roots(response(0.85, -0.4), response(0.7, -0.2))
    assert found["model_step_root_slow"] == pytest.approx(0.7, abs=1e-3)
    assert found["model_step_root_alt"] == pytest.approx(-0.2, abs=1e-3)
    assert set(found) == {"model_step_root_slow", "model_step_root_alt", "model_step_root_imag"}


def test_sides_are_not_swapped():
    found = loop.step_roots(response(0.7, -0.2), response(0.85, -0.4))
    assert found["model_step_root_slow"] == pytest.approx(0.85, abs=1e-3)
    assert found["model_step_root_alt"] == pytest.approx(-0.4, abs=1e-3)


def test_short_model_response_fails():
    with pytest.raises(ValueError):
        loop.step_roots(response(0.85, -0.4), response(0.7, -0.2, cycles=4))

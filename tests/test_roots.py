import math

import pytest

from analysis import roots


def sequence(slow, alt, count=16, slow_size=3.0, alt_size=2.0, offset=1.5e-12, unit=1e-12):
    return [offset + unit * (slow_size * slow**k + alt_size * alt**k) for k in range(count)]


def test_a_known_second_order_sequence_gives_back_its_roots():
    found = roots.second_order(sequence(0.85, -0.4))
    assert found["slow"] == pytest.approx(0.85, abs=1e-6)
    assert found["alt"] == pytest.approx(-0.4, abs=1e-6)
    assert found["imag"] == 0.0


def test_a_swapped_sign_of_the_second_root_is_caught():
    found = roots.second_order(sequence(0.85, 0.4))
    assert found["alt"] == pytest.approx(0.4, abs=1e-6)
    assert roots.second_order(sequence(0.85, -0.4))["alt"] < 0


@pytest.mark.parametrize("slow_size, alt_size", [(3.0, 0.5), (0.5, 3.0)])
def test_the_slow_root_is_the_larger_whichever_mode_is_bigger(slow_size, alt_size):
    found = roots.second_order(sequence(0.9, -0.6, slow_size=slow_size, alt_size=alt_size))
    assert found["slow"] == pytest.approx(0.9, abs=1e-6)
    assert found["alt"] == pytest.approx(-0.6, abs=1e-6)


def test_a_factor_of_two_in_the_decay_is_seen():
    assert roots.second_order(sequence(0.8, -0.3))["slow"] == pytest.approx(0.8, abs=1e-6)
    assert roots.second_order(sequence(0.4, -0.3))["slow"] == pytest.approx(0.4, abs=1e-6)


def test_a_ringing_pair_comes_back_as_a_complex_pair():
    radius, angle = 0.8, 0.6
    values = [radius**k * math.cos(angle * k) * 1e-12 for k in range(16)]
    found = roots.second_order(values)
    assert found["slow"] == pytest.approx(radius * math.cos(angle), abs=1e-6)
    assert found["imag"] == pytest.approx(radius * math.sin(angle), abs=1e-6)


def test_the_residual_of_an_exact_fit_is_nil_and_of_a_wrong_one_is_not():
    values = sequence(0.85, -0.4)
    assert roots.residual(values, roots.second_order(values)) < 1e-18
    assert roots.residual(values, {"slow": 0.5, "alt": 0.1, "imag": 0.0}) > 1e-14


def test_too_few_points_fail():
    with pytest.raises(ValueError, match="needs"):
        roots.second_order(sequence(0.85, -0.4, count=roots.MIN_POINTS - 1))


@pytest.mark.parametrize("values", [[1e-12] * 10, [1e-12, float("nan")] * 5, [1e-12, None] * 5])
def test_a_flat_or_garbled_sequence_fails(values):
    with pytest.raises(ValueError):
        roots.second_order(values)

import numpy as np
import pytest

from analysis import cycles

PS = 1e-12
N = 20
REFERENCE = 4000 * PS
RING = 199 * PS
MUX = 10 * PS
QUALIFY = 15 * PS
MEMORY = 1.5 * PS
ERROR = MUX + N * RING + MEMORY - REFERENCE


def locked_loop(count=6):
    """Edges of a ring 20 ps fast over N periods whose period after each injected edge is
    MEMORY longer, so that fb leads by 8.5 ps and the injected period is 18.5 ps long."""
    ref = [index * REFERENCE for index in range(count)]
    mux_out, fb_q = [], []
    for start in ref:
        edge = start + MUX
        mux_out.append(edge)
        for period in range(1, N):
            edge += RING + (MEMORY if period == 1 else 0.0)
            mux_out.append(edge)
        fb_q.append(edge + RING + QUALIFY)
    ref_q = [start + QUALIFY for start in ref]
    fb_q = [ref_q[0] + ERROR] + fb_q[:-1]
    up = [(time, 40 * PS) for time in ref_q]
    dn = [(time - 2 * PS, 30 * PS) for time in ref_q]
    vctrl = [0.30 + 0.001 * index for index in range(count)]
    return ref_q, fb_q, ref, mux_out, up, dn, vctrl


def test_known_loop():
    ref_q, fb_q, ref, mux_out, up, dn, vctrl = locked_loop()
    rows = cycles.cycle_rows(ref_q, fb_q, ref, mux_out, up, dn, vctrl, N)
    assert len(rows) == len(ref_q)
    free = RING
    expected_period = REFERENCE - (N - 1) * RING - MEMORY
    for row in rows[1:-1]:
        assert row["error"] == pytest.approx(ERROR, abs=1e-16)
        assert row["up"] == pytest.approx(40 * PS)
        assert row["dn"] == pytest.approx(30 * PS)
        assert row["vctrl_step"] == pytest.approx(0.001)
        assert row["free"] == pytest.approx(free)
        assert row["period"] - row["free"] == pytest.approx(expected_period - RING, abs=1e-16)
        assert row["after"] - row["free"] == pytest.approx(MEMORY, abs=1e-16)
    assert rows[-1]["vctrl_step"] is None
    # the first injected edge has no own edge before it
    assert rows[0]["period"] is None


def test_early_and_late_rings_read_with_their_sign():
    ref_q, fb_q, ref, mux_out, up, dn, vctrl = locked_loop()
    rows = cycles.cycle_rows(ref_q, fb_q, ref, mux_out, up, dn, vctrl, N)
    assert rows[1]["error"] < 0
    late = [edge + 5 * PS for edge in fb_q]
    rows = cycles.cycle_rows(ref_q, late, ref, mux_out, up, dn, vctrl, N)
    assert rows[1]["error"] == pytest.approx(ERROR + 5 * PS, abs=1e-16)


def test_pulses_pair_each_rise_with_the_next_fall():
    assert cycles.pulses([1 * PS, 10 * PS], [3 * PS, 14 * PS]) == [(1 * PS, pytest.approx(2 * PS)), (10 * PS, pytest.approx(4 * PS))]
    with pytest.raises(ValueError, match="does not fall"):
        cycles.pulses([1 * PS, 10 * PS], [3 * PS])


def test_missing_and_garbled_inputs_fail():
    ref_q, fb_q, ref, mux_out, up, dn, vctrl = locked_loop()
    with pytest.raises(ValueError):
        cycles.cycle_rows(ref_q, fb_q, ref, mux_out[:N], up, dn, vctrl, N)
    with pytest.raises(ValueError, match="vctrl"):
        cycles.cycle_rows(ref_q, fb_q, ref, mux_out, up, dn, vctrl[:-1], N)
    with pytest.raises(ValueError, match="increase"):
        cycles.cycle_rows(ref_q, fb_q, ref, list(reversed(mux_out)), up, dn, vctrl, N)
    with pytest.raises(ValueError):
        cycles.cycle_rows(None, fb_q, ref, mux_out, up, dn, vctrl, N)
    with pytest.raises(ValueError, match="not finite"):
        cycles.cycle_rows(ref_q, fb_q, ref, mux_out, up, dn, [np.nan] * len(vctrl), N)


def second_order(slow, alternating, count=16):
    a, b = slow + alternating, -slow * alternating
    values = [5.0, 1.0]
    for _ in range(count - 2):
        values.append(a * values[-1] + b * values[-2])
    return values


@pytest.mark.parametrize("slow, alternating", [(0.85, -0.4), (0.8, -0.7), (0.5, -0.9)])
def test_roots_of_a_known_loop(slow, alternating):
    found = cycles.roots(second_order(slow, alternating))
    assert found[0].real == pytest.approx(slow, abs=1e-6)
    assert found[1].real == pytest.approx(alternating, abs=1e-6)


def test_roots_need_a_response():
    with pytest.raises(ValueError, match="too short"):
        cycles.roots([1.0, 0.5, 0.2])

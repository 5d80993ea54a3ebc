import pytest

from benches import loop


def sequence(slow, alt, count, offset=0.3e-12):
    # e(k+1) - offset = (slow + alt) (e(k) - offset) - slow alt (e(k-1) - offset)
    values = [offset + 5e-12, offset + 1e-12]
    while len(values) < count:
        values.append(offset + (slow + alt) * (values[-1] - offset) - slow * alt * (values[-2] - offset))
    return values


def test_time_points_from_the_rusage_lines(tmp_path):
    log = tmp_path / "deck_l.log"
    log.write_text("Total analysis time (seconds) = 12.5\nTransient timepoints = 84263\nTransient iterations = 9\n")
    assert loop.timepoints(log) == 84263


@pytest.mark.parametrize("text", ["", "Transient timepoints = many\n", "Transient iterations = 12\n"])
def test_a_log_without_time_points_fails(tmp_path, text):
    log = tmp_path / "deck_l.log"
    log.write_text(text)
    with pytest.raises(ValueError, match="no transient time points"):
        loop.timepoints(log)


def test_roots_of_the_lock_window_and_the_step():
    errors = [20e-12] * loop.SETTLE + sequence(0.85, -0.4, loop.WINDOW)
    errors += sequence(0.9, -0.2, loop.STEP_CYCLE + loop.AFTER - len(errors))
    found = loop.loop_roots(errors, stepped=True)
    assert found["root_slow"] == pytest.approx(0.85, abs=1e-3)
    assert found["root_alt"] == pytest.approx(-0.4, abs=1e-3)
    assert found["step_root_slow"] == pytest.approx(0.9, abs=1e-3)
    assert found["step_root_alt"] == pytest.approx(-0.2, abs=1e-3)
    assert "step_root_slow" not in loop.loop_roots(errors, stepped=False)


def test_a_short_deck_gives_no_roots():
    with pytest.raises(ValueError):
        loop.loop_roots(sequence(0.85, -0.4, loop.SETTLE + 3), stepped=False)

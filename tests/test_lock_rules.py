import subprocess

import pytest

from analysis import spice

ROOT = spice.ROOT


@pytest.fixture(scope="module")
def events(tmp_path_factory):
    """The directed lock-rule bench under Icarus, as {case: [(event, value, cycle)]}."""
    folder = tmp_path_factory.mktemp("lock_rules")
    image = folder / "lock_rules.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "mdll_lock.sv"),
                    str(ROOT / "tb" / "lock_rules" / "lock_rules.sv")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    found, name = {}, None
    for line in output.splitlines():
        words = line.split()
        if words[0] == "case":
            name = words[1]
            found[name] = [("start", 0, int(words[2]))]
        elif words[0] in ("move", "flag", "lock", "lost", "lose", "causes", "clear") and name:
            found[name].append((words[0], int(words[1]), int(words[-1])))
    assert "done" in output and len(found) == 8
    return found


def first(events, kind, value=None):
    cycles = [cycle for event, level, cycle in events if event == kind and (value is None or level == value)]
    return cycles[0] if cycles else None


def test_lock_waits_for_sixteen_clean_cycles(events):
    clean = events["clean"]
    last_clear = [cycle for event, _, cycle in clean if event == "clear"][-1]
    assert 16 <= first(clean, "lock", 1) - last_clear <= 18


@pytest.mark.parametrize("name", ["walk_down", "walk_up"])
def test_walk_takes_lock_down_at_the_fifth_move(events, name):
    walk = events[name]
    moves = [cycle for event, _, cycle in walk if event == "move"]
    rise = first(walk, "lock", 1)
    assert rise < moves[0]
    assert moves[4] <= first(walk, "causes", 32) <= moves[4] + 2
    assert moves[4] <= first(walk, "lock", 0) <= moves[4] + 2
    assert first(walk, "lost", 1) is None and first(walk, "lose") is None


@pytest.mark.parametrize("name", ["slow_walk", "dither"])
def test_slower_or_broken_walks_keep_lock(events, name):
    assert first(events[name], "causes") is None
    assert first(events[name], "lock", 0) is None or first(events[name], "lock", 0) > \
        [cycle for event, _, cycle in events[name] if event == "move"][-1]


def test_runaway_in_the_trim_search_restarts_without_lost(events):
    runaway = events["runaway"]
    assert first(runaway, "causes", 64) is not None and first(runaway, "lose") is not None
    assert first(runaway, "lost", 1) is None


def test_window_in_lock_is_a_loss(events):
    window = events["locked_window"]
    assert first(window, "causes", 8) is not None and first(window, "lost", 1) is not None


def test_slip_takes_lock_down_and_one_flag_does_not(events):
    slip = events["slip"]
    single, double = [cycle for event, _, cycle in slip if event == "flag"]
    assert first(slip, "lock", 1) < single
    assert first(slip, "lock", 0) == double + 2
    assert first(slip, "causes", 128) == double + 2
    assert first(slip, "lost", 1) is None and first(slip, "lose") is None
    last_clear = [cycle for event, _, cycle in slip if event == "clear"][-1]
    assert 16 <= [cycle for event, level, cycle in slip if event == "lock" and level == 1][1] - last_clear <= 18

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.spice import SimulationError  # noqa: E402
from benches import ref_timer_bench as bench  # noqa: E402

VDD = 0.7
THRESHOLD = 0.35
TRIP = 13e-9
CLEAR = 60e-12
RESET = 200e-12
DELAY = 25e-12
SUPPLY = 1.5e-6
QUIET_SUPPLY = 0.1e-6


def ideal(trip=TRIP, edges=bench.EDGES, step=5e-12):
    """An ideal timer on the bench's schedule: a ramp from every edge that trips at trip."""
    rises = [bench.START + DELAY + k * bench.PERIOD for k in edges]
    time = np.arange(0.0, bench.START + bench.END * bench.PERIOD, step)
    ref = np.zeros_like(time)
    timer = np.full_like(time, VDD)
    quiet = np.full_like(time, VDD)
    supply = np.full_like(time, -SUPPLY)
    for index, rise in enumerate(rises):
        stop = rises[index + 1] if index + 1 < len(rises) else time[-1] + step
        inside = (time >= rise) & (time < stop)
        since = time[inside] - rise
        cleared = index > 0 and rise - rises[index - 1] <= trip
        ref[inside] = VDD * (since < bench.PERIOD / 2)
        timer[inside] = np.minimum(THRESHOLD * np.clip(since - RESET, 0.0, None) / (trip - RESET), VDD)
        quiet[inside] = VDD * ((since >= trip) | ((since < CLEAR) & (not cleared)))
        supply[inside] = np.where(since >= trip, -QUIET_SUPPLY, -SUPPLY)
    return {"time": list(time), "ref_clk": list(ref), "ref_quiet": list(quiet), "timer": list(timer),
            "quiet_b": list(VDD - quiet), "supply": list(supply)}


# reading the waveforms

def test_figures_of_an_ideal_timer():
    figures = bench.figures(ideal(), VDD)
    step = 5e-3
    assert figures["ref_timer_trip_ns"] == pytest.approx(TRIP * 1e9, abs=step)
    assert figures["ref_timer_trip_shortest_ns"] == pytest.approx(TRIP * 1e9, abs=step)
    assert figures["ref_timer_clear_ns"] == pytest.approx(CLEAR * 1e9, abs=step)
    assert figures["ref_timer_threshold_v"] == pytest.approx(THRESHOLD, abs=1e-3)
    ramp = THRESHOLD / (TRIP - RESET)
    running = THRESHOLD - ramp * (bench.PERIOD - RESET)
    one_gap = THRESHOLD - ramp * (2 * bench.PERIOD - RESET)
    assert figures["ref_timer_running_margin_v"] == pytest.approx(running, abs=1e-3)
    assert figures["ref_timer_one_gap_margin_v"] == pytest.approx(one_gap, abs=1e-3)
    assert figures["ref_timer_false_trips"] == 0
    assert figures["ref_timer_missed_trips"] == 0
    assert figures["ref_timer_power_uw"] == pytest.approx(SUPPLY * VDD * 1e6)
    assert figures["ref_timer_quiet_power_uw"] == pytest.approx(QUIET_SUPPLY * VDD * 1e6)


def test_crossings_interpolate_in_each_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert list(bench.crossings(time, values, 0.25, 1)) == [0.25]
    assert list(bench.crossings(time, values, 0.25, -1)) == [2.75]


def test_a_timer_that_trips_in_a_one_edge_gap_is_counted():
    figures = bench.figures(ideal(trip=7e-9), VDD)
    assert figures["ref_timer_false_trips"] == 2
    assert figures["ref_timer_one_gap_margin_v"] < 0


def test_a_timer_slower_than_four_edges_misses_them():
    figures = bench.figures(ideal(trip=25e-9), VDD)
    assert figures["ref_timer_missed_trips"] == 2
    assert figures["ref_timer_trip_ns"] == pytest.approx(25.0, abs=5e-3)


def test_a_timer_that_never_trips_fails():
    with pytest.raises(SimulationError, match="never rose"):
        bench.figures(ideal(trip=60e-9), VDD)


def test_an_edge_off_the_schedule_fails():
    with pytest.raises(SimulationError, match="not as scheduled"):
        bench.figures(ideal(edges=[k for k in bench.EDGES if k != 3]), VDD)


def test_an_output_between_levels_fails():
    table = ideal()
    quiet = np.asarray(table["ref_quiet"])
    time = np.asarray(table["time"])
    late = time > bench.START + 40 * bench.PERIOD
    quiet[late] = np.where(quiet[late] > VDD / 2, VDD / 2 + 0.05, quiet[late])
    table["ref_quiet"] = list(quiet)
    with pytest.raises(SimulationError, match="ref_quiet reads"):
        bench.figures(table, VDD)


# the deck

def test_deck_resolves_its_includes(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = bench.deck(tmp_path, {"process": "tt", "vdd": VDD, "temp": 25, "rfactor": 1.0, "cfactor": 1.0,
                                 "cwire": 0.15e-15, "name": "tt"})
    includes = [line for line in text.split("\n") if line.lower().startswith(".include")]
    assert any(line.endswith('spice/ref_timer.sp"') for line in includes)
    assert all(Path(line.split('"')[1]).exists() for line in includes if '"' in line)
    assert text.startswith("* reference-loss timer")
    assert ".param period=4e-09" in text


def test_deck_edges_match_the_schedule():
    text = bench.DECK.read_text()
    given = []
    for line in text.split("\n"):
        if line.startswith("vs_"):
            first = re.search(r"\{first(?: \+ (\d+) \* period)?\}", line)[1] or 0
            count = re.search(r"(\d+)\)$", line)[1]
            given += range(int(first), int(first) + int(count))
    assert sorted(given) == bench.EDGES


def test_a_seeded_deck_varies_only_the_timer(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = bench.deck(tmp_path, {"vdd": VDD}, seed=3)
    varied = tmp_path / "varied_3.sp"
    assert f'.include "{varied.resolve()}"' in text
    assert 'spice/ref_timer.sp"' not in text
    assert 'spice/ref_buffer.sp"' in text
    devices = [line for line in varied.read_text().split("\n") if line.startswith("N")]
    assert devices and all("delvtrand=" in line for line in devices)

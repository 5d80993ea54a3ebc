"""Reference-loss timer testbench: trip and clear times over gaps in the reference at one corner."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.mismatch import vary  # noqa: E402
from analysis.spice import (ROOT, SimulationError, bench_main, corner, prelude, read_table, run,  # noqa: E402
                            run_dir, run_folder, signoff_mode)

DECK = ROOT / "benches" / "ref_timer.sp"
SIGNALS = ["ref_clk", "ref_quiet", "timer", "quiet_b", "supply"]

PERIOD = 4e-9
EDGE = 30e-12
START = 2e-9
# The closed-loop decks' step. With their tolerances trap stopped at 5 ps on the first gate
# after an ideal source (time step too small).
MAX_STEP = 1e-12

# the deck's rising edges on the reference grid: gaps of one edge low and high, of four edges
# low and high, and a stop of ten edges low; the run ends one period after the last
EDGES = [*range(0, 8), *range(9, 13), *range(14, 18), *range(22, 26), *range(30, 34), *range(44, 47)]
END = 47

# the first edges clear the power-up state, so gaps are read from this edge on
SETTLE = 2

# gaps of up to one missing edge must never trip, gaps of four or more always must
SHORT_GAP = 2
LONG_GAP = 5


def deck(folder, values, seed=None):
    """The bench deck under its own title, after the models and with the schedule's parameters.

    With a seed the timer's devices carry threshold offsets drawn from it.
    """
    text = DECK.read_text()
    title, body = text.split("\n", 1)

    # Under signoff the netlist holds the blocks, so the deck's own copies are dropped.
    def include(match):
        return "" if signoff_mode() else f'.include "{(DECK.parent / match[1]).resolve()}"'

    body = re.sub(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$', include, body)
    parameters = {"period": PERIOD, "edge": EDGE, "start": START, "stop": START + END * PERIOD, "max_step": MAX_STEP}
    lines = [title] + prelude([], folder) + [f".param {name}={value:.6g}" for name, value in parameters.items()]
    text = "\n".join(lines) + "\n" + body
    if seed is None:
        return text
    source = Path(os.environ["SIGNOFF_NETLIST"]) if signoff_mode() else ROOT / "spice" / "ref_timer.sp"
    varied = Path(folder).resolve() / f"varied_{seed}.sp"
    varied.write_text(vary(source.read_text(), seed, cells=["ref_timer"]))
    if f'"{source.resolve()}"' not in text:
        raise SimulationError(f"the deck does not include {source}")
    return text.replace(f'"{source.resolve()}"', f'"{varied}"')


def crossings(time, values, level, direction):
    """Times at which values cross level, rising for direction 1 and falling for -1."""
    time = np.asarray(time)
    above = np.asarray(values) > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == (direction > 0)]
    values = np.asarray(values)
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def average(time, values, start, stop):
    """Time-weighted mean of values between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def peak(time, values, start, stop):
    inside = (time > start) & (time < stop)
    if not np.any(inside):
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.max(values[inside]))


def figures(table, vdd):
    time = np.asarray(table["time"])
    timer = np.asarray(table["timer"])
    quiet = np.asarray(table["ref_quiet"])
    supply = -np.asarray(table["supply"])
    half = vdd / 2

    # the edges must follow the schedule
    edges = crossings(time, table["ref_clk"], half, 1)
    steps = [round(gap / PERIOD) for gap in np.diff(edges)]
    if len(edges) != len(EDGES) or steps != list(np.diff(EDGES)):
        raise SimulationError(f"ref_clk rose {len(edges)} times with gaps {steps} periods, not as scheduled")
    rises = crossings(time, quiet, half, 1)
    falls = crossings(time, quiet, half, -1)

    trips, clears, thresholds = [], [], []
    running = one_gap = 0.0
    false_trips = missed_trips = 0
    ends = list(edges[1:]) + [time[-1]]
    for index in range(SETTLE, len(edges)):
        start, stop = edges[index], ends[index]
        gap = round((stop - start) / PERIOD) if index + 1 < len(edges) else END - EDGES[index]
        tripped = rises[(rises > start) & (rises <= stop)]

        # ref_quiet must sit at a rail as the gap ends
        level = float(np.interp(stop - EDGE, time, quiet))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise SimulationError(f"ref_quiet reads {level:.3f} V at {stop * 1e9:.2f} ns")

        if gap <= SHORT_GAP:
            false_trips += len(tripped)
            # the first half period holds the reset, from the rail after a trip
            highest = peak(time, timer, start + PERIOD / 2, stop)
            if gap == 1:
                running = max(running, highest)
            else:
                one_gap = max(one_gap, highest)
            continue
        if gap < LONG_GAP:
            continue
        if len(tripped) != 1:
            missed_trips += len(tripped) == 0
            if len(tripped) > 1:
                raise SimulationError(f"ref_quiet rose {len(tripped)} times in the gap at {start * 1e9:.2f} ns")
            continue
        trips.append(tripped[0] - start)
        thresholds.append(float(np.interp(tripped[0], time, timer)))
        if index + 1 < len(edges):
            cleared = falls[(falls > stop) & (falls < stop + PERIOD)]
            if len(cleared) != 1:
                raise SimulationError(f"ref_quiet fell {len(cleared)} times after the edge at {stop * 1e9:.2f} ns")
            clears.append(cleared[0] - stop)

    if not trips or not clears:
        raise SimulationError("ref_quiet never rose and fell again across a gap")
    threshold = min(thresholds)

    # supply over whole running cycles, and with the timer tripped
    power = average(time, supply, edges[SETTLE], edges[7]) * vdd
    stop_index = EDGES.index(33)
    quiet_power = average(time, supply, edges[stop_index] + max(trips) + 2e-9, edges[stop_index + 1] - EDGE) * vdd

    return {"ref_timer_trip_ns": max(trips) * 1e9,
            "ref_timer_trip_shortest_ns": min(trips) * 1e9,
            "ref_timer_clear_ns": max(clears) * 1e9,
            "ref_timer_threshold_v": threshold,
            "ref_timer_running_margin_v": threshold - running,
            "ref_timer_one_gap_margin_v": threshold - one_gap,
            "ref_timer_false_trips": false_trips,
            "ref_timer_missed_trips": missed_trips,
            "ref_timer_power_uw": power * 1e6,
            "ref_timer_quiet_power_uw": quiet_power * 1e6}


def measure(folder, seed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = corner()
    name = "ref_timer" if seed is None else f"ref_timer_seed{seed}"
    run(deck(folder, values, seed), folder, name)
    table = read_table(run_dir(folder, name) / "ref_timer.txt", SIGNALS)
    return figures(table, values["vdd"])


def measure_seeds(folder, seeds=0):
    """The nominal figures, and with seeds the extremes of trip time and margin over seeds 1 to seeds."""
    found = measure(folder)
    varied = []
    for seed in range(1, seeds + 1):
        one = measure(folder, seed)
        print(f"seed {seed}: trip {one['ref_timer_trip_shortest_ns']:.3f} to {one['ref_timer_trip_ns']:.3f} ns, "
              f"one-edge margin {one['ref_timer_one_gap_margin_v']:.3f} V", file=sys.stderr)
        varied.append(one)
    if varied:
        found["ref_timer_trip_seed_longest_ns"] = max(one["ref_timer_trip_ns"] for one in varied)
        found["ref_timer_trip_seed_shortest_ns"] = min(one["ref_timer_trip_shortest_ns"] for one in varied)
        found["ref_timer_one_gap_margin_seed_v"] = min(one["ref_timer_one_gap_margin_v"] for one in varied)
        found["ref_timer_false_trips_seed"] = sum(one["ref_timer_false_trips"] for one in varied)
        found["ref_timer_missed_trips_seed"] = sum(one["ref_timer_missed_trips"] for one in varied)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=0)
    arguments = parser.parse_args()
    return bench_main(lambda path: measure_seeds(path, arguments.seeds), run_folder("ref_timer"), "ref_timer bench")


if __name__ == "__main__":
    sys.exit(main())

"""Wavefronts in the transistor ring after one reference edge comes early in lock."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import clock  # noqa: E402
from analysis.spice import (SimulationError, corner, prelude, read_table, run, run_dir,  # noqa: E402
                            run_folder, sub_folder)

DECK = Path(__file__).resolve().parent / "slip_wavefront.sp"
SIGNALS = ["ref", "sel", "clk", "c1", "c2", "fb", "ring_div", "ref_q", "fb_q", "rgb", "fgb", "seld"]
STAGES = ["clk", "c1", "c2", "fb"]
EDGES = 12

TREF = 4e-9
N = 20
BAND = 1
LAUNCH = 0.3e-9
STEP = 1e-12

# the slipped edge and the reference windows read after it
SLIP_EDGE = 3
SLIP = -100e-12
AFTER = 6

# first guesses of the lock point at tt, from the ring bench's table, and dF/dV near them
START = {1: 0.278, 2: 0.396}
SLOPE = 8.1e9
ERROR_BOUND = 3e-12


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def deck(folder, band, vctrl, rises, stop):
    values = {"vctrl": vctrl, "inj": 1, "high": TREF / 2, "stop": stop, "step": STEP}
    values |= dict(zip(["b0", "b1", "b2"], bits(band, 3)))
    values |= dict(zip(["n0", "n1", "n2"], bits((N - 12) // 2, 3)))
    values |= {f"r{index}": rise for index, rise in enumerate(rises)}
    lines = ["* slip wavefront bench"] + prelude([], folder)
    lines += [f".param {name}={value:.9g}" for name, value in values.items()]
    lines.append(f'.include "{DECK}"')
    return "\n".join(lines)


def simulate(folder, name, band, vctrl, rises, stop):
    run(deck(folder, band, vctrl, rises, stop), folder, name)
    return read_table(run_dir(folder, name) / "slip_wavefront.txt", SIGNALS)


def crossings(table, name, kind):
    return clock.crossings(table["time"], table[name], corner()["vdd"] / 2, kind)


def reference_rises(table, rises):
    """ref rising edges at the mux, one for each ref_in edge that the run reaches."""
    ref = crossings(table, "ref", "rise")
    found = []
    for rise in rises:
        after = ref[(ref > rise) & (ref < rise + 200e-12)]
        if after.size:
            found.append(float(after[0]))
    return np.array(found)


def ring_error(table, rises):
    """N ring periods less the reference period, from the free mux edges of the second cycle."""
    clk = crossings(table, "clk", "rise")
    ref = reference_rises(table, rises)
    cycle = clk[(clk > ref[2] + 100e-12) & (clk < ref[3] - 50e-12)]
    if cycle.size < N - 3:
        raise SimulationError(f"the second cycle holds {cycle.size} free mux edges")
    return N * float(np.mean(np.diff(cycle))) - TREF


def tune(folder, band):
    """vctrl at which N own periods of the injected ring match the reference period."""
    rises = [LAUNCH + index * TREF for index in range(EDGES)]
    stop = rises[3] + 0.3e-9
    vctrl = START[band]
    for attempt in range(4):
        error = ring_error(simulate(folder, f"tune{attempt}", band, vctrl, rises, stop), rises)
        print(f"tune vctrl {vctrl:.5f} V: N periods less tref {error * 1e12:+.2f} ps")
        if abs(error) < ERROR_BOUND:
            return vctrl
        # a longer period needs a higher vctrl: d(N T) / dV = -N T^2 dF/dV
        vctrl += error / (N * (TREF / N) ** 2 * SLOPE)
        vctrl = round(vctrl, 5)
    raise SimulationError(f"vctrl did not settle within {ERROR_BOUND * 1e12:g} ps of lock")


def pulses(table, name, start, end):
    """Every pulse on a node from start to end: (level, start, width), with the node's
    excursions that do not cross mid-supply."""
    up = crossings(table, name, "rise")
    down = crossings(table, name, "fall")
    moments = sorted([(t, 1) for t in up] + [(t, 0) for t in down])
    found = []
    for (first, level), (second, _) in zip(moments, moments[1:]):
        if start <= first <= end:
            found.append((level, first, second - first))
    return found


def excursions(table, name, start, end, vdd):
    """Local extremes of a node between rail and mid-supply that never cross it."""
    time = np.asarray(table["time"])
    value = np.asarray(table[name])
    keep = (time >= start) & (time <= end)
    time, value = time[keep], value[keep]
    found = []
    for index in range(1, value.size - 1):
        peak = value[index] >= value[index - 1] and value[index] > value[index + 1]
        dip = value[index] <= value[index - 1] and value[index] < value[index + 1]
        if peak and 0.1 * vdd < value[index] < 0.5 * vdd:
            found.append(("peak", time[index], value[index]))
        if dip and 0.5 * vdd < value[index] < 0.9 * vdd:
            found.append(("dip", time[index], value[index]))
    return found


# each stage's output edge and the input edge that launches it, around the loop
PATH = [("c1", "rise", "clk", "fall"), ("c2", "fall", "c1", "rise"), ("fb", "rise", "c2", "fall"),
        ("clk", "rise", "fb", "rise"), ("c1", "fall", "clk", "rise"), ("c2", "rise", "c1", "fall"),
        ("fb", "fall", "c2", "rise"), ("clk", "fall", "fb", "fall")]


def stage_delays(table, start, end):
    """Mean delay (s) of every stage edge from start to end, as (output, edge, delay)."""
    found = []
    for output, kind, source, source_kind in PATH:
        launches = crossings(table, source, source_kind)
        launches = launches[(launches > start) & (launches < end)]
        arrivals = crossings(table, output, kind)
        delays = [arrivals[arrivals > moment][0] - moment for moment in launches]
        found.append((output, kind, float(np.mean(delays))))
    return found


def report(folder, table, rises, slip_edge):
    vdd = corner()["vdd"]
    ref = reference_rises(table, rises)
    counts = {name: crossings(table, name, "rise") for name in STAGES + ["ring_div"]}
    lines = ["window start_ns " + " ".join(STAGES + ["ring_div"])]
    for index in range(ref.size - 1):
        row = [int(((times >= ref[index]) & (times < ref[index + 1])).sum()) for times in counts.values()]
        lines.append(f"{index} {ref[index] * 1e9:.4f} " + " ".join(map(str, row)))

    # stage delays in the free cycles before the slip, with the half period each path makes
    lines.append("")
    delays = stage_delays(table, ref[1] + 200e-12, ref[slip_edge] - 200e-12)
    for output, kind, delay in delays:
        lines.append(f"{output} {kind} {delay * 1e12:.2f} ps")
    for half, path in (("low", delays[:4]), ("high", delays[4:])):
        lines.append(f"mux_out {half} phase {sum(delay for _, _, delay in path) * 1e12:.2f} ps")

    # pulses stage by stage around the slipped edge
    start, end = ref[slip_edge] - 300e-12, ref[slip_edge] + 700e-12
    lines.append("")
    lines.append(f"slipped ref at mux {ref[slip_edge] * 1e9:.4f} ns")
    for name in ["sel"] + STAGES:
        for level, moment, width in pulses(table, name, start, end):
            lines.append(f"{name} {'high' if level else 'low'} from {(moment - ref[slip_edge]) * 1e12:+.1f} ps "
                         f"for {width * 1e12:.1f} ps")
        for kind, moment, value in excursions(table, name, start, end, vdd):
            lines.append(f"{name} {kind} at {(moment - ref[slip_edge]) * 1e12:+.1f} ps to {value:.3f} V, "
                         "no crossing")
    text = "\n".join(lines) + "\n"
    (Path(folder) / "pulses.txt").write_text(text)
    print(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slip-ps", type=float, nargs="+", default=[SLIP * 1e12])
    parser.add_argument("--band", type=int, choices=sorted(START), default=BAND)
    parser.add_argument("--vctrl", type=float, help="skip the tuning runs")
    parser.add_argument("--after", type=int, default=AFTER, help="reference windows run after the slipped edge")
    arguments = parser.parse_args()

    folder = run_folder("slip_wavefront")
    try:
        vctrl = arguments.vctrl or tune(sub_folder(folder, "tune"), arguments.band)
        for slip in arguments.slip_ps:
            rises = [LAUNCH + index * TREF + (slip * 1e-12 if index == SLIP_EDGE else 0.0) for index in range(EDGES)]
            name = f"slip{slip:+.0f}".replace("+", "p").replace("-", "m")
            stop = LAUNCH + (SLIP_EDGE + arguments.after) * TREF + 0.3e-9
            print(f"{name}: band {arguments.band}, vctrl {vctrl:.5f} V, ref edge {SLIP_EDGE} moved {slip:+.1f} ps, folder {folder / name}")
            table = simulate(folder, name, arguments.band, vctrl, rises, stop)
            report(run_dir(folder, name), table, rises, SLIP_EDGE)
    except (SimulationError, ValueError) as error:
        print(f"slip wavefront bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

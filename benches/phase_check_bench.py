"""Testbench for the phase_check block on the product PFD at one corner."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import bias, clock  # noqa: E402
from analysis.spice import SimulationError, bench_main, corner, prelude, read_table, run, run_dir, run_folder  # noqa: E402

DECK = Path(__file__).resolve().parent / "phase_check.sp"
KIT = ["DFFASRHQNx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
RECORDED = ["ref_q", "fb_q", "up_a", "upb_a", "dn_a", "dnb_a", "up_b", "upb_b", "dn_b", "dnb_b",
            "phase_err", "timer", "flag"]
PFD_OUTPUTS = ("up", "upb", "dn", "dnb")

SLOTS = 28
START = 1e-9
# the logic reads phase_err 2 ns after the comparison, so every cycle must outlast that read
PERIOD = 2.2e-9
RAMP = 20e-12
MAX_STEP = 2e-12
PRESET = 100e-12
READS = (0.3e-9, 2.0e-9, PERIOD - 0.15e-9)
LOGIC_READ = 2.0e-9
LOCK_ERROR = 5e-12

# Each side is swept up to a flagged error and back down on a grid offset by half a step,
# so the trip point is crossed once from each state. None is a cycle with no fb edge, after
# which today's PFD holds UP into the next cycle.
LATE_UP = (12e-12, 16e-12, 20e-12, 24e-12, 28e-12)
LATE_DOWN = (26e-12, 22e-12, 18e-12, 14e-12)
SCHEDULE = ((0.0,) + LATE_UP + (PRESET,) + LATE_DOWN + (4e-12,)
            + tuple(-lead for lead in LATE_UP) + (-PRESET,) + tuple(-lead for lead in LATE_DOWN) + (-4e-12,)
            + (None, 0.0, 0.0))


def bench_lines(folder, schedule, start):
    if len(schedule) > SLOTS:
        raise ValueError(f"the deck holds {SLOTS} cycles, not {len(schedule)}")
    leads = [lead or 0.0 for lead in schedule] + [0.0] * (SLOTS - len(schedule))
    present = [int(lead is not None) for lead in schedule] + [1] * (SLOTS - len(schedule))
    lines = ["* phase check bench"] + prelude(KIT, folder)
    lines.append(f".param cycles={len(schedule)} period={PERIOD:.6g} ramp={RAMP:.6g} step={MAX_STEP:.6g}")
    lines.append(" ".join([".param"] + [f"bias_{node}={start[node]:.6f}" for node in bias.SLOW_NODES]))
    lines += [f".param lead{index}={lead:.6g} fb{index}={fb}" for index, (lead, fb) in enumerate(zip(leads, present))]
    lines.append(f'.include "{DECK}"')
    return "\n".join(lines)


# waveform measurements

def edge(table, name, level, start, stop, kind="rise"):
    """The one crossing of level by name between start and stop, or None without one."""
    found = [moment for moment in clock.crossings(table["time"], table[name], level, kind) if start <= moment <= stop]
    if len(found) > 1:
        raise SimulationError(f"{name} crosses {len(found)} times from {start:.4g} to {stop:.4g} s")
    return found[0] if found else None


def cycles(table, schedule, vdd):
    """Error at the PFD's inputs and phase_err at each read, cycle by cycle."""
    half = vdd / 2
    rows = []
    for index, lead in enumerate(schedule):
        moment = START + index * PERIOD
        ref = edge(table, "ref_q", half, moment - 0.3e-9, moment + 0.3e-9)
        fb = edge(table, "fb_q", half, moment - 0.3e-9, moment + 0.3e-9)
        if ref is None or (fb is None) != (lead is None):
            raise SimulationError(f"cycle {index} does not have the edges of its schedule")
        levels = [float(np.interp(moment + read, table["time"], table["phase_err"])) for read in READS]
        if any(0.1 * vdd < level < 0.9 * vdd for level in levels):
            raise SimulationError(f"phase_err is between levels in cycle {index}: {levels}")
        flags = [level > half for level in levels]
        if len(set(flags)) != 1:
            raise SimulationError(f"phase_err changes within cycle {index}: {levels}")
        rows.append({"cycle": index, "lead": lead, "error": None if fb is None else fb - ref,
                     "levels": levels, "flag": flags[READS.index(LOGIC_READ)]})
    return rows


def trip(rows, sign):
    """Midpoint between the largest error of one sign that is not flagged and the smallest that is,
    as a magnitude; every error below must be clear and every error above flagged."""
    points = sorted((sign * row["error"], row["flag"]) for row in rows
                    if row["error"] is not None and sign * row["error"] > LOCK_ERROR)
    clear = [error for error, flag in points if not flag]
    flagged = [error for error, flag in points if flag]
    if not clear or not flagged:
        raise SimulationError(f"phase_err does not flip inside the swept errors ({'late' if sign > 0 else 'early'})")
    if max(clear) >= min(flagged):
        raise SimulationError(f"phase_err is not monotonic in the error: clear at {max(clear) * 1e12:.2f} ps, "
                              f"flagged at {min(flagged) * 1e12:.2f} ps")
    return (max(clear) + min(flagged)) / 2, (min(flagged) - max(clear)) / 2


def edge_shift(table, vdd):
    """Largest move of any PFD output edge from the check's load, and of the skew within a pair."""
    half = vdd / 2
    moves, times = [], {}
    for name in PFD_OUTPUTS:
        for kind in ("rise", "fall"):
            bare = clock.crossings(table["time"], table[f"{name}_a"], half, kind)
            loaded = clock.crossings(table["time"], table[f"{name}_b"], half, kind)
            if len(bare) != len(loaded) or not len(bare):
                raise SimulationError(f"{name} has {len(bare)} {kind} edges bare and {len(loaded)} loaded")
            moves.append(np.abs(loaded - bare).max())
            times[name, kind] = (bare, loaded)
    skews = []
    for true, complement in (("up", "upb"), ("dn", "dnb")):
        for kind, other in (("rise", "fall"), ("fall", "rise")):
            bare = times[complement, other][0] - times[true, kind][0]
            loaded = times[complement, other][1] - times[true, kind][1]
            skews.append(np.abs(loaded - bare).max())
    return max(moves), max(skews)


def write_cycles(folder, rows):
    lines = ["cycle lead_ps error_ps phase_err_v flag"]
    for row in rows:
        lead = "none" if row["lead"] is None else f"{row['lead'] * 1e12:.1f}"
        error = "none" if row["error"] is None else f"{row['error'] * 1e12:.3f}"
        levels = ",".join(f"{level:.3f}" for level in row["levels"])
        lines.append(f"{row['cycle']} {lead} {error} {levels} {int(row['flag'])}")
    (Path(folder) / "cycles.txt").write_text("\n".join(lines) + "\n")


def figures(rows, table, vdd):
    late, late_step = trip(rows, 1)
    early, early_step = trip(rows, -1)
    shift, skew = edge_shift(table, vdd)
    missing = next(row for row in rows if row["error"] is None)
    # the cycle after one without fb is still the held UP of that cycle in today's PFD
    lock = [row for index, row in enumerate(rows) if row["error"] is not None and abs(row["error"]) <= LOCK_ERROR
            and (index == 0 or rows[index - 1]["error"] is not None)]
    return {"phase_check_late_ps": late * 1e12,
            "phase_check_late_step_ps": late_step * 1e12,
            "phase_check_early_ps": early * 1e12,
            "phase_check_early_step_ps": early_step * 1e12,
            "phase_check_missing_fb_flag": float(missing["flag"]),
            "phase_check_lock_flags": float(sum(row["flag"] for row in lock)),
            "phase_check_edge_shift_ps": shift * 1e12,
            "phase_check_pair_skew_shift_ps": skew * 1e12}


def measure(folder):
    vdd = corner()["vdd"]
    run(bench_lines(folder, SCHEDULE, bias.start(folder)), folder, "sweep")
    table = read_table(run_dir(folder, "sweep") / "phase_check.txt", RECORDED)
    rows = cycles(table, SCHEDULE, vdd)
    write_cycles(folder, rows)
    return figures(rows, table, vdd)


def main():
    folder = run_folder("phase_check")
    return bench_main(measure, folder, "phase check bench")


if __name__ == "__main__":
    sys.exit(main())

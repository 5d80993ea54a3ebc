import argparse
import atexit
import math
import os
import resource
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

RECORD = "cpu_ledger.txt"
POINT_COST = "point_cost.txt"
# each ngspice run leaves its own CPU seconds beside its log (analysis.spice.run)
RUN_CPU = "run_cpu.txt"
RECORD_KEYS = ("bench", "corner", "cpu_s", "self_s", "children_s", "wall_s")
POINT_KEYS = ("deck_point_ms", "timepoints", "cpu_s")

# the plan's CI budget, on a host where a deck L time point costs BUDGET_POINT_MS
BUDGET_WALL_MIN = 40.0
BUDGET_CPU_MIN = 180.0
BUDGET_POINT_MS = 12.0

_started = set()


class LedgerError(RuntimeError):
    pass


@dataclass
class Record:
    bench: str
    corner: str
    cpu_s: float
    wall_s: float


# records written by a bench

def usage():
    """This process's CPU seconds and those of its waited-for children, user plus system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


def process_wall_s():
    """Seconds since this process started, from the kernel's start time."""
    # the command name sits in parentheses and may hold spaces, so fields are counted after it
    fields = Path("/proc/self/stat").read_text().rpartition(")")[2].split()
    started = int(fields[19]) / os.sysconf("SC_CLK_TCK")
    return float(Path("/proc/uptime").read_text().split()[0]) - started


def write_record(folder, bench, corner, wall_s=None):
    own, children = usage()
    wall_s = process_wall_s() if wall_s is None else wall_s
    path = Path(folder) / RECORD
    temporary = path.with_name(RECORD + ".tmp")
    temporary.write_text(f"bench {bench} corner {corner or '-'} cpu_s {own + children:.3f} "
                         f"self_s {own:.3f} children_s {children:.3f} wall_s {wall_s:.3f}\n")
    os.replace(temporary, path)
    return path


def start(folder, bench, corner):
    """Write the bench's record into its run folder when the process exits.

    The record is written at exit so that it holds every child the bench waited for. A bench
    killed by a signal writes none, and the ledger prints it as missing.
    """
    key = str(Path(folder).resolve())
    if key in _started:
        return
    _started.add(key)
    atexit.register(write_record, folder, bench, corner)


# reading records

def _pairs(path, keys):
    path = Path(path)
    if not path.exists():
        raise LedgerError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) != 1:
        raise LedgerError(f"{path} holds {len(lines)} lines, not 1")
    words = lines[0].split()
    if len(words) != 2 * len(keys) or tuple(words[0::2]) != keys:
        raise LedgerError(f"{path} is not a line of {' '.join(keys)}")
    return dict(zip(words[0::2], words[1::2]))


def _seconds(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise LedgerError(f"{path}: {name} {text} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise LedgerError(f"{path}: {name} {text} is not a time")
    return value


def read_record(path):
    values = _pairs(path, RECORD_KEYS)
    cpu, own, children, wall = (_seconds(path, name, values[name]) for name in RECORD_KEYS[2:])
    if abs(own + children - cpu) > 0.01:
        raise LedgerError(f"{path}: cpu_s {cpu:g} is not self_s plus children_s")
    return Record(values["bench"], values["corner"], cpu, wall)


def read_point_cost(path):
    """(ms a deck L time point, time points, CPU seconds) from the loop bench's point_cost.txt."""
    values = _pairs(path, POINT_KEYS)
    cost, points, cpu = (_seconds(path, name, values[name]) for name in POINT_KEYS)
    if cost <= 0 or points < 1 or points != int(points):
        raise LedgerError(f"{path} holds no cost of a time point")
    return cost, int(points), cpu


def run_cpu(folder):
    """{run folder relative to folder: CPU seconds} of every ngspice run below folder.

    A run folder holds its deck under its own name (NAME/NAME.sp, analysis.spice.run), so a
    deck whose folder has no record is a run that left none, and fails.
    """
    folder = Path(folder)
    found = {}
    for path in sorted(folder.rglob(RUN_CPU)):
        words = path.read_text().split()
        if len(words) != 2 or words[0] != "cpu_s":
            raise LedgerError(f"{path} is not a line cpu_s SECONDS")
        found[str(path.parent.relative_to(folder))] = _seconds(path, "cpu_s", words[1])
    for deck in sorted(folder.rglob("*.sp")):
        if deck.stem == deck.parent.name and not (deck.parent / RUN_CPU).exists():
            raise LedgerError(f"the run {deck.parent} left no {RUN_CPU}")
    return found


def by_block(runs):
    """{group: CPU seconds} of run_cpu's runs, each run counted under the folder that holds it
    (a block bench inside a larger bench), or under its own name at the top of the bench."""
    groups = {}
    for name, seconds in runs.items():
        parent = str(Path(name).parent)
        key = name if parent == "." else parent
        groups[key] = groups.get(key, 0.0) + seconds
    return groups


# the run's benches and their folders

def _configuration(config):
    """The entries of a sign-off configuration and of the files it includes, by kind, with the
    default values of its [vars] in the included paths."""
    config = Path(config)
    root = config.resolve().parent.parent
    try:
        table = tomllib.loads(config.read_text())
        paths = table.get("include", [])
        paths = [paths] if isinstance(paths, str) else paths
        for name, value in table.get("vars", {}).items():
            paths = [path.replace(f"${name}", str(value)) for path in paths]
        included = [tomllib.loads((root / path).read_text()) for path in paths]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LedgerError(f"{config}: {error}") from None
    kinds = ("corner", "bench", "spec", "fault")
    return {kind: table.get(kind, []) + [entry for part in included for entry in part.get(kind, [])] for kind in kinds}


def configured_benches(config):
    """[(bench, [corners])] of a sign-off configuration and the files it includes."""
    entries = _configuration(config)
    corners = [corner["name"] for corner in entries["corner"]]
    benches = [(bench["name"], corners[:1] if "no_corners" in bench else corners) for bench in entries["bench"]]
    if not corners or not benches:
        raise LedgerError(f"{config} names no corner or no bench")
    return benches


def configured_faults(config):
    """[(fault, bench, [corners])]: each fault by its name (its patch's stem where it has none)
    with the bench and corners of the row it must fail, or (fault, None, []) where it names no row."""
    entries = _configuration(config)
    benches = dict(configured_benches(config))
    rows = {row["name"]: row for row in entries["spec"]}
    faults = []
    for entry in entries["fault"]:
        if "name" in entry:
            name = entry["name"]
        elif "patch" in entry:
            name = Path(entry["patch"]).name.removesuffix(".patch")
        else:
            raise LedgerError(f"{config}: a fault has neither name nor patch")
        check, _, item = str(entry.get("fails", "")).partition(":")
        if check != "spec" or not item:
            faults.append((name, None, []))
            continue
        if item not in rows:
            raise LedgerError(f"{config}: fault {name} fails row {item}, which is not configured")
        bench = rows[item]["figure"].partition(".")[0]
        if bench not in benches:
            raise LedgerError(f"{config}: fault {name} fails row {item} of bench {bench}, which is not configured")
        faults.append((name, bench, list(rows[item].get("corners", benches[bench]))))
    return faults


def run_folder(runs, bench, corner):
    return Path(runs) / "spec" / bench / corner


def fault_folder(runs, fault):
    """The spec folder of a fault's own sign-off run, which holds BENCH/CORNER like the clean run's."""
    return Path(runs) / "faults" / fault / "run" / "spec"


def _cell(folder, bench):
    path = folder / RECORD
    if not folder.is_dir():
        return "not run"
    if not path.exists():
        return "missing"
    try:
        record = read_record(path)
    except LedgerError:
        return "garbled"
    return record if record.bench == bench else "garbled"


def collect(runs, benches):
    """{(bench, corner): Record, or 'not run' where sign-off made no run folder, 'missing' where
    the folder holds no record and 'garbled' where its record cannot be read}."""
    return {(bench, corner): _cell(run_folder(runs, bench, corner), bench)
            for bench, corners in benches for corner in corners}


def collect_faults(runs, faults):
    """{fault: {(bench, corner): Record or reason}}, over the corners of the row each fault must
    fail and every other bench and corner folder that its run left. A bench folder without a
    corner folder is kept as (bench, '-') and is missing."""
    found = {}
    for fault, bench, corners in faults:
        spec = fault_folder(runs, fault)
        cells = {(bench, corner): _cell(spec / bench / corner, bench) for corner in corners} if bench else {}
        for folder in sorted(path for path in spec.glob("*") if path.is_dir()):
            inside = sorted(path for path in folder.glob("*") if path.is_dir())
            if not inside:
                cells[folder.name, "-"] = "missing"
            for corner in inside:
                cells.setdefault((folder.name, corner.name), _cell(corner, folder.name))
        found[fault] = cells
    return found


def point_costs(runs, corners, bench="loop"):
    """{corner: (ms, points, cpu_s), or 'missing' or 'garbled'} of the loop bench's decks."""
    costs = {}
    for corner in corners:
        path = run_folder(runs, bench, corner) / POINT_COST
        try:
            costs[corner] = read_point_cost(path)
        except LedgerError:
            costs[corner] = "missing" if not path.exists() else "garbled"
    return costs


# the table

def table(found, benches, run_cpu_s=None, other_min=0.0):
    """Bench rows {corner: CPU-minutes or the reason a record is missing} with their totals
    (None where a record is missing), the sum of every record, and the rest of the run less
    other_min, the CPU-minutes recorded outside the benches (the faults)."""
    rows = []
    for bench, corners in benches:
        cells = {corner: found[bench, corner].cpu_s / 60 if isinstance(found[bench, corner], Record)
                 else found[bench, corner] for corner in corners}
        known = [value for value in cells.values() if not isinstance(value, str)]
        rows.append((bench, cells, sum(known) if len(known) == len(cells) else None))
    recorded = sum(value.cpu_s for value in found.values() if isinstance(value, Record)) / 60
    complete = all(total is not None for _, _, total in rows)
    rest = run_cpu_s / 60 - recorded - other_min if run_cpu_s is not None else None
    return rows, recorded, complete, rest


def fault_table(found):
    """Fault rows (fault, bench, {corner: CPU-minutes or reason}, total or None), the sum of
    every fault record, and whether every fault left all its records."""
    rows = []
    for fault, cells in found.items():
        benches = list(dict.fromkeys(bench for bench, _ in cells)) or [None]
        for bench in benches:
            mine = {corner: value.cpu_s / 60 if isinstance(value, Record) else value
                    for (owner, corner), value in cells.items() if owner == bench}
            known = [value for value in mine.values() if not isinstance(value, str)]
            rows.append((fault, bench, mine, sum(known) if mine and len(known) == len(mine) else None))
    recorded = sum(value.cpu_s for cells in found.values() for value in cells.values() if isinstance(value, Record)) / 60
    return rows, recorded, all(total is not None for *_, total in rows)


def block_line(label, folder):
    """One run folder's ngspice CPU by block bench, largest first, or None where there is none."""
    if not Path(folder).is_dir():
        return None
    try:
        groups = by_block(run_cpu(folder))
    except LedgerError as error:
        return f"  {label}: {error}"
    if not groups:
        return None
    shown = sorted(groups.items(), key=lambda item: -item[1])
    return f"  {label}: " + ", ".join(f"{name} {value / 60:.2f}" for name, value in shown)


def scale(costs):
    """The measured cost of a deck L time point, weighted by time points, and its ratio to
    the budget's; (None, None) when no deck left its cost."""
    measured = [cost for cost in costs.values() if not isinstance(cost, str)]
    if not measured:
        return None, None
    points = sum(cost[1] for cost in measured)
    ms = sum(cost[0] * cost[1] for cost in measured) / points
    return ms, ms / BUDGET_POINT_MS


def report(runs, config, run_wall_s=None, run_cpu_s=None):
    benches = configured_benches(config)
    corners = [corner for corner in benches[0][1]]
    for _, names in benches:
        corners += [name for name in names if name not in corners]
    found = collect(runs, benches)
    faults = configured_faults(config)
    fault_found = collect_faults(runs, faults)
    fault_rows, fault_recorded, faults_complete = fault_table(fault_found)
    rows, recorded, complete, rest = table(found, benches, run_cpu_s, fault_recorded)

    def cell(value, width=9):
        return f"{value:{width}.1f}" if not isinstance(value, str) else f"{value:>{width}s}"

    def cells_text(cells):
        shown = "".join(cell(cells[corner]) if corner in cells else " " * 9 for corner in corners)
        others = [f"{corner} {cell(value, 0)}" for corner, value in cells.items() if corner not in corners]
        return shown, (f"  (also {', '.join(others)})" if others else "")

    blank = " " * 9 * len(corners)
    lines = ["CPU ledger in CPU-minutes (user plus system, each bench with its children)",
             f"{'bench':10s}" + "".join(f"{corner:>9s}" for corner in corners) + f"{'total':>9s}"]
    for bench, cells, total in rows:
        shown, others = cells_text(cells)
        lines.append(f"{bench:10s}{shown}{cell(total if total is not None else 'missing')}{others}")
    lines.append(f"{'benches':10s}{blank}{cell(recorded)}" + ("" if complete else "  (records missing)"))

    width = max([len(fault) for fault, *_ in fault_rows] + [len("faults")]) + 2
    lines.append("faults, each its row's bench run again in a copy of the project with the fault planted")
    lines.append(f"{'fault':{width}s}{'bench':10s}" + "".join(f"{corner:>9s}" for corner in corners) + f"{'total':>9s}")
    for fault, bench, cells, total in fault_rows:
        shown, others = cells_text(cells)
        if not cells:
            total = "not run"
        lines.append(f"{fault:{width}s}{bench or '-':10s}{shown}{cell(total if total is not None else 'missing')}{others}")
    lines.append(f"{'faults':{width}s}{'':10s}{blank}{cell(fault_recorded)}" + ("" if faults_complete else "  (records missing)"))
    lines.append(f"{'recorded':10s}{blank}{cell(recorded + fault_recorded)}  (benches and faults)")
    if rest is not None:
        lines.append(f"{'rest':10s}{blank}{cell(rest)}  (pytest and the rest of sign-off"
                     + (")" if complete and faults_complete else ", with the runs whose records are missing)"))

    loop_corners = [corner for corner in corners if isinstance(found.get(("loop", corner)), Record)
                    or found.get(("loop", corner)) in ("missing", "garbled")]
    costs = point_costs(runs, loop_corners)
    for corner, cost in costs.items():
        text = f"{cost[0]:.2f} ms over {cost[1]} points" if not isinstance(cost, str) else f"point_cost.txt {cost}"
        lines.append(f"deck L time point at {corner}: {text}")
    lines.append("ngspice runs by block bench, largest first, in CPU-minutes (ledger of each run's own rusage)")
    folders = [(f"{bench} {corner}", run_folder(runs, bench, corner)) for bench, names in benches for corner in names]
    folders += [(f"fault {fault} {bench} {corner}", fault_folder(runs, fault) / bench / corner)
                for fault, cells in fault_found.items() for bench, corner in cells]
    for label, folder in folders:
        line = block_line(label, folder)
        if line:
            lines.append(line)
    ms, factor = scale(costs)
    wall_budget = BUDGET_WALL_MIN * (factor or 1.0)
    cpu_budget = BUDGET_CPU_MIN * (factor or 1.0)
    if factor is None:
        lines.append(f"budget {wall_budget:.1f} minutes and {cpu_budget:.1f} CPU-minutes, not scaled, "
                     "since no deck L time point cost was recorded")
    else:
        lines.append(f"budget {wall_budget:.1f} minutes and {cpu_budget:.1f} CPU-minutes, scaled by "
                     f"{ms:.2f} ms against {BUDGET_POINT_MS:g} ms a deck L time point")
    if run_wall_s is not None and run_cpu_s is not None:
        lines.append(f"run {run_wall_s / 60:.1f} minutes and {run_cpu_s / 60:.1f} CPU-minutes, "
                     f"{cpu_budget - run_cpu_s / 60:.1f} CPU-minutes left under the budget")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.ledger",
                                     description="print the CPU ledger of a sign-off run from its run folders")
    parser.add_argument("--runs", default="build/signoff/mdll", help="the sign-off run's build folder")
    parser.add_argument("--config", default="signoff/mdll.toml")
    parser.add_argument("--wall-s", type=float, help="the whole run's wall seconds")
    parser.add_argument("--cpu-s", type=float, help="the whole run's CPU seconds, user plus system")
    options = parser.parse_args(argv)
    try:
        print(report(options.runs, options.config, options.wall_s, options.cpu_s))
    except LedgerError as error:
        print(f"CPU ledger not made: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import subprocess
import sys
from pathlib import Path

from analysis import spice

ROOT = spice.ROOT
FLOW = ROOT / "flow"
DESIGN = "mdll_logic"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


class FlowError(RuntimeError):
    pass


def text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def stage_folders(work):
    base = Path(work)
    return {kind: base / kind / "asap7" / DESIGN / "base" for kind in ("logs", "results", "reports")}


# the detailed router's log

def route_violations(path):
    """Violations left after the detailed router's last iteration."""
    log = text(path)
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log)
    if not counts:
        raise FlowError(f"{path} holds no count of violations")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"{path}: garbled count of violations {counts[-1]}")
    if not re.search(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.", log):
        raise FlowError(f"{path}: the detailed router did not complete")
    return int(counts[-1])


# one corner's timing log (flow/time_corner.tcl)

def time_scale_ns(log, path):
    """Nanoseconds in the timer's unit of time, from report_units."""
    found = re.findall(r"(?m)^\s*time\s+(\d*\.?\d*)\s*([a-z]+)\s*$", log)
    if len(found) != 1 or found[0][1] not in TIME_UNITS:
        raise FlowError(f"{path} gives no single unit of time")
    return float(found[0][0] or 1) * TIME_UNITS[found[0][1]]


def worst_slack(log, kind, path):
    """The worst slack of one kind (max or min) in the timer's unit."""
    found = re.findall(rf"(?m)^worst slack {kind}\s+(\S+)\s*$", log)
    if len(found) != 1:
        raise FlowError(f"{path} gives {len(found)} worst {kind} slacks, not 1")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"{path}: garbled worst {kind} slack {found[0]}")
    return float(found[0])


def path_report(log, kind, state, path):
    """The text of one derate path report, up to the next one."""
    parts = re.split(r"(?m)^derate path (max|min) (with|without)\s*$", log)
    for index in range(1, len(parts) - 2, 3):
        if parts[index] == kind and parts[index + 1] == state:
            return parts[index + 2]
    raise FlowError(f"{path} has no {kind} path {state} derate")


def path_delay(report, source):
    """Data arrival less the launching clock edge, in the timer's unit."""
    edge = re.search(rf"(?m)^\s*({NUMBER})\s+({NUMBER})\s+clock \S+ \((?:rise|fall) edge\)\s*$", report)
    arrival = re.search(rf"(?m)^\s*({NUMBER})\s+data arrival time\s*$", report)
    if not edge or not arrival:
        raise FlowError(f"{source}: a derate path report holds no clock edge or data arrival")
    delay = float(arrival[1]) - float(edge[2])
    if delay <= 0:
        raise FlowError(f"{source}: a derate path has no delay")
    return delay


def derate_pct(log, path):
    """The derate that the timer applied, in %: the smaller of the late path's stretch and the
    early path's shrink, each against the same pins with the derate removed."""
    late = path_delay(path_report(log, "max", "with", path), path) / \
        path_delay(path_report(log, "max", "without", path), path)
    early = path_delay(path_report(log, "min", "with", path), path) / \
        path_delay(path_report(log, "min", "without", path), path)
    return min((late - 1) * 100, (1 - early) * 100)


def cell_usage(log, path):
    """Cells of the logic and their area (um2): every instance but the fill, tap and end cells."""
    rows = {}
    table = re.search(r"(?ms)^Cell type report:.*?^\s*Total\s+\S+\s+\S+\s*$", log)
    if not table:
        raise FlowError(f"{path} holds no cell type report")
    for line in table[0].split("\n")[1:]:
        match = re.fullmatch(rf"\s*([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not match or match[1] in rows:
            raise FlowError(f"{path}: garbled cell type line: {line.strip()}")
        rows[match[1]] = (int(match[2]), float(match[3]))
    count, area = rows["Total"]
    for kind in ("Fill cell", "Tap cell", "Endcap cell"):
        count -= rows.get(kind, (0, 0.0))[0]
        area -= rows.get(kind, (0, 0.0))[1]
    return count, area


def corner_figures(path):
    """Setup and hold slack (ns), derate (%), cells and area from one corner's timing log."""
    log = text(path)
    if not re.search(r"(?m)^corner \w+\s*$", log):
        raise FlowError(f"{path} is not a corner's timing log")
    scale = time_scale_ns(log, path)
    return {"setup_ns": worst_slack(log, "max", path) * scale,
            "hold_ns": worst_slack(log, "min", path) * scale,
            "derate_pct": derate_pct(log, path),
            "cells_area": cell_usage(log, path)}


def figures_text(violations, figures):
    """The bench's printed figures from the router's count and each corner's figures."""
    lines = [f"route_violations = {violations}"]
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {figures[corner]['setup_ns']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {figures[corner]['hold_ns']:.4f}")
    # the timer keeps delays in single precision, so its ratios are good to about 1e-6
    lines.append(f"derate_pct = {min(figures[corner]['derate_pct'] for corner in CORNERS):.2f}")
    cells, area = figures["slow"]["cells_area"]
    lines.append(f"cell_count = {cells}")
    lines.append(f"area_um2 = {area:.2f}")
    return "\n".join(lines)


# runs

def run(command, folder, name, env=None):
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env={**os.environ, **(env or {})})
    if result.returncode:
        raise FlowError(f"{' '.join(map(str, command))} failed (exit {result.returncode}), see {log}")
    return log


def flow_settings(work, folder):
    """The flow's own values of the settings that the timing script needs."""
    names = list(CORNERS.values()) + ["RCX_RULES"]
    log = text(run([str(FLOW / "run.sh"), str(work)] + [f"print-{name}" for name in names], folder, "settings"))
    settings = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}: (.*)$", log)
        if len(found) != 1 or not found[0].split():
            raise FlowError(f"the flow gives no {name}")
        settings[name] = found[0].split()
    return settings


def main():
    spice.yield_to_loop()
    folder = spice.run_folder("flow")
    work = folder / "orfs"
    try:
        run([str(FLOW / "run.sh"), str(work)], folder, "orfs")
        stages = stage_folders(work)
        violations = route_violations(stages["logs"] / "5_2_route.log")
        settings = flow_settings(work, folder)
        figures = {}
        for corner, libraries in CORNERS.items():
            log = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "time_corner.tcl")],
                      folder, f"time_{corner}",
                      {"FLOW_CORNER": corner, "FLOW_ODB": str(stages["results"] / "6_final.odb"),
                       "FLOW_SDC": str(stages["results"] / "6_final.sdc"), "FLOW_LIBS": " ".join(settings[libraries]),
                       "FLOW_RCX_RULES": settings["RCX_RULES"][0]})
            figures[corner] = corner_figures(log)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    print(figures_text(violations, figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

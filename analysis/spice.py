import math
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from analysis import ledger

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

CORNERS = {
    "tt": dict(process="tt", vdd=0.70, temp=25, rfactor=1.0, cfactor=1.0, cwire=0.15e-15),
    "ss": dict(process="ss", vdd=0.665, temp=125, rfactor=1.2, cfactor=1.2, cwire=0.15e-15),
    "ff": dict(process="ff", vdd=0.735, temp=-40, rfactor=0.8, cfactor=0.8, cwire=0.15e-15),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|Unable to open|"
                   r"Too (few|many) parameters|Undefined parameter|could not find|unknown subckt|"
                   r"is not available|RHS .* invalid|Unknown model type|Unable to find definition of model", re.M)
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+)\s*=\s*failed\s*$")

SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
             f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")

# run folders in use by this process
_active = set()
_active_lock = threading.Lock()

# MDLL_SPICE_RUNS caps the ngspice runs that one process has going at once, on a machine
# shared with other work; the block benches otherwise start up to seven side by side
_slots = threading.BoundedSemaphore(int(os.environ["MDLL_SPICE_RUNS"])) if os.environ.get("MDLL_SPICE_RUNS") else None


class SimulationError(RuntimeError):
    pass


def signoff_mode():
    return bool(os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"))


def corner():
    """The corner's values, from signoff's environment or a named corner for runs by hand."""
    if signoff_mode():
        values = {"process": os.environ["SIGNOFF_PROCESS"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                  "temp": float(os.environ["SIGNOFF_TEMP"])}
        for name in ("rfactor", "cfactor", "cwire"):
            values[name] = float(os.environ[f"SIGNOFF_{name.upper()}"])
        values["name"] = os.environ.get("SIGNOFF_CORNER", "")
        return values
    name = os.environ.get("MDLL_CORNER", "tt")
    return {"name": name, **CORNERS[name]}


def run_folder(bench):
    """A fresh folder for one run of a bench.

    Under signoff it is the folder that signoff made for the run, and the bench's CPU and
    wall time go into it at exit (analysis.ledger). By hand it is
    build/BENCH/CORNER/WORKER, emptied first, with the worker named by MDLL_WORKER
    (MDLL_BUILD moves the build tree, for work trees that share one).
    """
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        ledger.start(folder, bench, os.environ.get("SIGNOFF_CORNER", ""))
    else:
        worker = os.environ.get("MDLL_WORKER", "main")
        build = Path(os.environ.get("MDLL_BUILD", ROOT / "build"))
        folder = build / bench / (corner()["name"] or "signoff") / worker
        shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def yield_to_loop():
    """Lower this bench's priority (nice 10).

    The loop bench's transistor deck is the longest run of the sign-off and sets its wall
    time, so the ring, divider, model and logic benches, which signoff starts beside it,
    leave it the cores first. Their CPU time is unchanged.
    """
    os.nice(10)


def sub_folder(parent, name):
    """A fresh folder inside a run folder, for one block bench of a larger bench."""
    folder = Path(parent) / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def prelude(cells, folder):
    """Lines that load models, corner parameters and cells.

    Under signoff the header and netlist it wrote are included as they are. By hand the
    models of MDLL_CORNER are loaded and the named files under spice/ stand in for the netlist.
    """
    if signoff_mode():
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    values = corner()
    lines = [f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{values['process'].upper()}.pm",
             f".temp {values['temp']}", f".param vdd={values['vdd']}"]
    lines += [f".param {name}={values[name]}" for name in ("rfactor", "cfactor", "cwire")]
    kit = [cell for cell in cells if cell.endswith("_ASAP7_75t_R")]
    if kit:
        lines.append(f'.include "{kit_cells(kit, folder)}"')
    lines += [f'.include "{ROOT / "spice" / (cell + ".sp")}"' for cell in cells if cell not in kit]
    return lines


def kit_cells(names, folder):
    """The named kit cells as ngspice reads them: devices renamed for OSDI, widths dropped."""
    text = (PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_R.sp").read_text()
    wanted = {name.lower() for name in names}
    keep, inside = [], None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            top = words[1].split("%")[0].lower()
            inside = top.removeprefix("pm_") in wanted
        if inside:
            line = re.sub(r"^M(\S+) ", r"NM\1 ", line)
            line = re.sub(r" W=\S+", "", line).replace(" L=", " l=")
            keep.append(line)
        if words and words[0].lower() == ".ends":
            inside = None
    # Runs started together from one folder rewrite the same file, so it is renamed into
    # place and a run that is reading the old copy keeps it whole.
    path = Path(folder).resolve() / "kit_cells.sp"
    temporary = path.with_name(f"kit_cells.sp.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text("\n".join(keep) + "\n")
    os.replace(temporary, path)
    return path


def spiceinit(folder):
    """Write the folder's start-up file whole: under a temporary name, then renamed."""
    path = Path(folder) / ".spiceinit"
    temporary = path.with_name(".spiceinit.tmp")
    temporary.write_text(SPICEINIT)
    os.replace(temporary, path)


def run_dir(folder, name):
    """The folder of run NAME in folder, which holds its deck, log and wrdata tables."""
    return Path(folder) / name


def run(deck, folder, name):
    """Run one deck in run_dir(folder, name) and return {measure: value}. Any error, abort or
    failed measure raises.

    The run's folder is emptied first and gets the project's .spiceinit before ngspice starts,
    under signoff as well (signoff's own file stays in SIGNOFF_DIR). Runs started together
    from one folder need different names.
    """
    folder = run_dir(folder, name).resolve()
    with _active_lock:
        if folder in _active:
            raise SimulationError(f"two runs named {name} at once in {folder.parent}")
        _active.add(folder)
    try:
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        spiceinit(folder)
        path = folder / f"{name}.sp"
        path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
        environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
        if not signoff_mode():
            environment.pop("SPICE_USERINIT_DIR", None)
        if _slots:
            _slots.acquire()
        try:
            returncode, cpu_s = _ngspice(path, folder, environment)
        finally:
            if _slots:
                _slots.release()
        log = (folder / f"{name}.log").read_text(errors="replace")
        # the run's own CPU, for the ledger's breakdown of a bench into its runs
        (folder / ledger.RUN_CPU).write_text(f"cpu_s {cpu_s:.3f}\n")
    finally:
        with _active_lock:
            _active.discard(folder)
    check_log(log, path, returncode)
    return measures(log)


def _ngspice(path, folder, environment):
    """Run ngspice on path with its output in NAME.log; (exit code, CPU seconds of the run)."""
    with open(path.with_suffix(".log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        # wait4 reaps this child alone and gives its own rusage, which no other thread's runs share
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def check_log(log, path, returncode=0):
    """Raise SimulationError for an error, abort, failed measure or missing analysis in a run's log."""
    fatal = [line.strip() for line in log.split("\n") if FATAL.search(line)]
    failed = [next(filter(None, match.groups())) for match in FAILED_MEASURE.finditer(log)]
    if returncode != 0 or fatal:
        raise SimulationError(f"ngspice failed on {path}: {(fatal or ['exit code %d' % returncode])[0]}")
    if failed:
        raise SimulationError(f"measure {failed[0]} failed in {path}")
    if "Transient analysis" not in log and "No. of Data Rows" not in log and "Initial Transient Solution" not in log:
        raise SimulationError(f"ngspice ran no analysis in {path}")


def measures(log):
    found = {}
    for match in re.finditer(rf"(?im)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|[-+]?nan|[-+]?inf)([^\n]*)$", log):
        if re.search(r"bytes|MB", match[3]):
            continue
        value = float(match[2])
        if not math.isfinite(value):
            raise SimulationError(f"measure {match[1]} is {match[2]}, not a number")
        found[match[1].lower()] = value
    return found


def read_table(path, names):
    """Columns of an ngspice wrdata file as {name: list}. A missing, short or garbled file raises."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationError(f"{path}:{number} is not a row of numbers") from None
        if len(row) != 2 * len(names):
            raise SimulationError(f"{path}:{number} has {len(row)} values, not {2 * len(names)}")
        if not all(map(math.isfinite, row)):
            raise SimulationError(f"{path}:{number} holds a value that is not finite")
        # ngspice writes a breakpoint twice: keep the later values
        if rows and row[0] == rows[-1][0]:
            rows[-1] = row
            continue
        if rows and row[0] < rows[-1][0]:
            raise SimulationError(f"{path}:{number}: time goes backwards")
        rows.append(row)
    if len(rows) < 2:
        raise SimulationError(f"{path} holds no waveform")
    table = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        table[name] = [row[2 * index + 1] for row in rows]
    return table


def bench_main(measure, folder, name):
    """Run a block bench's measure in folder and print its figures; 1 on any failure."""
    try:
        figures = measure(folder)
    except (SimulationError, ValueError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0

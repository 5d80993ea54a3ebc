import shutil
import subprocess
from pathlib import Path

from analysis import spice

WRAPPER = Path("tb") / "cosim_lock.sv"
SOURCES = [Path("rtl") / name for name in ("mdll_trim.sv", "mdll_lock.sv")]


class LogicError(RuntimeError):
    pass


def build_logic(folder, settle, root=spice.ROOT):
    """The trim integrator and lock detector built for d_cosim.

    Any failure raises LogicError: a missing source, a missing tool or RTL that does not
    build is the project's fault, and no deck runs in its place.
    """
    folder = Path(folder)
    root = Path(root)
    wrapper = root / WRAPPER
    sources = [root / path for path in SOURCES]
    for path in [wrapper, *sources]:
        if not path.exists():
            raise LogicError(f"{path.relative_to(root)} is missing")
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")

    # vlnggen names the library after the first .v file and takes every - option as its own
    link = folder / "cosim_lock.v"
    link.unlink(missing_ok=True)
    link.symlink_to(wrapper)
    command = ["ngspice", "vlnggen", f"+define+COSIM_SETTLE={settle}", link.name, *map(str, sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "vlnggen.log").write_text(log)
    library = folder / "cosim_lock.so"
    if done.returncode != 0 or not library.exists() or "%Error" in log:
        errors = [line.strip() for line in log.split("\n") if "%Error" in line]
        raise LogicError(f"ngspice vlnggen built no library ({(errors or ['exit code %d' % done.returncode])[0]})")
    return library

#!/usr/bin/env python3
"""Icarus reset test of mdll_logic: prints reset_unknowns, the unknown output bits counted after reset."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import spice  # noqa: E402

RTL = ["mdll_regs_pkg.sv", "mdll_registers.sv", "mdll_ring_counter.sv", "mdll_watchdog.sv", "mdll_sequencer.sv",
       "mdll_trim.sv", "mdll_lock.sv", "mdll_logic.sv"]
BENCH = ROOT / "tb" / "reset_test" / "reset_test.sv"
TIMEOUT = 300


class ResetTestError(RuntimeError):
    pass


def reset_unknowns(folder, rtl=ROOT / "rtl", cycles=200):
    """Compile and run the reset test in the folder and return the count. Any failure raises."""
    folder, rtl = Path(folder), Path(rtl)
    if cycles < 100:
        raise ResetTestError(f"{cycles} cycles is too short a count, at least 100 are needed")
    sources = [rtl / name for name in RTL] + [BENCH]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise ResetTestError(f"missing sources: {', '.join(missing)}")
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise ResetTestError("iverilog or vvp is not installed")
    image = folder / "reset_test.vvp"
    steps = [(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test"] + [str(path) for path in sources], "compile"),
             (["vvp", "-n", str(image), f"+cycles={cycles}"], "run")]
    log = []
    for command, name in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ResetTestError(f"{name} timed out after {TIMEOUT} s") from None
        log.append(done.stdout + done.stderr)
        (folder / "reset_test.log").write_text("\n".join(log))
        if done.returncode != 0:
            raise ResetTestError(f"{name} failed, see {folder / 'reset_test.log'}")
    text = log[-1]
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    counted = re.findall(r"^reset_cycles = (\d+)$", text, re.M)
    if len(found) != 1 or counted != [str(cycles)]:
        raise ResetTestError(f"the run printed no single count over {cycles} cycles, see {folder / 'reset_test.log'}")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the RTL under test")
    parser.add_argument("--cycles", type=int, default=200)
    options = parser.parse_args(argv)
    try:
        count = reset_unknowns(spice.run_folder("reset_test"), options.rtl, options.cycles)
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 2
    print(f"reset_unknowns = {count}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())

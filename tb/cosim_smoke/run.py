#!/usr/bin/env python3
"""Smoke run of the trim integrator and lock detector in d_cosim, loading kit-size inverters."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from analysis import spice  # noqa: E402

SOURCES = ["rtl/mdll_trim.sv", "rtl/mdll_lock.sv"]
WRAPPER = "tb/cosim_lock.sv"
INPUTS = ["ref_clk", "early", "rst_n", "load", "phase_err", "vc_high", "vc_low", "ref_quiet", "p5", "p4", "p3", "p2", "p1", "p0"]
OUTPUTS = ["t5", "t4", "t3", "t2", "t1", "t0", "lock", "lost"]

FREF = 250e6
TREF = 1 / FREF
FIRST_EDGE = 1e-9
EDGE = 30e-12
RESET_RELEASE = 2e-9
LOAD_CYCLE = 2
LATE_CYCLE = 45
CYCLES = 80
PRESET = 40
SETTLE = 8


def build_library(folder, settle=None):
    """Build cosim_lock.so in the folder with vlnggen and return its path."""
    folder = Path(folder)
    # vlnggen names the library after the first .v file on its line
    link = folder / "cosim_lock.v"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / WRAPPER)
    arguments = ["ngspice", "vlnggen"]
    if settle is not None:
        arguments.append(f"+define+COSIM_SETTLE={settle}")
    arguments += [link.name] + [str(ROOT / source) for source in SOURCES]
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = folder / "cosim_lock.so"
    if done.returncode != 0 or not library.exists() or "%Error" in done.stdout + done.stderr:
        raise spice.SimulationError(f"vlnggen did not build {library}, see {folder / 'vlnggen.log'}")
    return library


def source(net, points):
    """A bench signal from (time, level) steps with real edges through 1 kohm."""
    vdd = "{vdd}"
    wave = ["0", vdd if points[0][1] else "0"]
    for time, level in points[1:]:
        wave += [f"{time:.6g}", "0" if level else vdd, f"{time + EDGE:.6g}", vdd if level else "0"]
    return [f"vs_{net} {net}_src 0 pwl({' '.join(wave)})", f"rs_{net} {net}_src {net} 1k"]


def edge(cycle):
    return FIRST_EDGE + cycle * TREF


def deck(folder, library, record):
    vdd = spice.corner()["vdd"]
    lines = ["cosim smoke, trim integrator and lock detector"] + spice.prelude([], folder)
    lines += [".option method=trap", "vsupply vdd 0 {vdd}",
              f"vs_ref_clk ref_clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} {EDGE:.3g} {EDGE:.3g} "
              f"{TREF / 2 - EDGE:.6g} {TREF:.6g})", "rs_ref_clk ref_clk_src ref_clk 200"]
    lines += source("rst_n", [(0, 0), (RESET_RELEASE, 1)])
    lines += source("load", [(0, 0), (edge(LOAD_CYCLE) - TREF / 4, 1)])
    lines += source("early", [(0, 1), (edge(LATE_CYCLE) - TREF / 4, 0)])
    for bit in range(6):
        lines += [f"vs_p{bit} p{bit} 0 {{{(PRESET >> bit) & 1}*vdd}}"]

    # the lock detector's analog flags stay quiet, so lost can come only from a trim rail
    lines += [f"vs_{net} {net} 0 0" for net in ("phase_err", "vc_high", "vc_low", "ref_quiet")]

    # bridges
    lines += [f"ain [{' '.join(INPUTS)}] [{' '.join('d_' + net for net in INPUTS)}] to_digital",
              f".model to_digital adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=5p fall_delay=5p)",
              f"adut [{' '.join('d_' + net for net in INPUTS)}] [{' '.join('d_' + net for net in OUTPUTS)}] lock_logic",
              f'.model lock_logic d_cosim simulation="{library}" delay=10p',
              f"aout [{' '.join('d_' + net for net in OUTPUTS)}] [{' '.join(net + '_dac' for net in OUTPUTS)}] to_analog",
              f".model to_analog dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
              "input_load=1f t_rise=20p t_fall=20p)"]

    # kit-size inverters
    for net in OUTPUTS:
        lines += [f"rd_{net} {net}_dac {net} 1k",
                  f"Nn_{net} {net}_b {net} 0 0 nmos_rvt l=21n nfin=3",
                  f"Np_{net} {net}_b {net} vdd vdd pmos_rvt l=21n nfin=3",
                  f"Cw_{net} {net} 0 {{cwire}}", f"Cw_{net}_b {net}_b 0 {{cwire}}"]
    lines += [f".tran 1p {edge(CYCLES):.6g} 0 1p",
              ".control", "run", f"wrdata {record} " + " ".join(f"v({net}_b)" for net in OUTPUTS), ".endc"]
    return "\n".join(lines) + "\n.end\n"


def cycles(table):
    """(code, lock, lost) a reference cycle, read from the inverter outputs before the falling edge."""
    half = spice.corner()["vdd"] / 2
    rows, index = [], 0
    for cycle in range(CYCLES):
        time = FIRST_EDGE + cycle * TREF + 0.4 * TREF
        while table["time"][index] < time:
            index += 1
        bits = [int(table[f"{net}_b"][index] < half) for net in OUTPUTS]
        code = sum(bit << (5 - position) for position, bit in enumerate(bits[:6]))
        rows.append((code, bits[6], bits[7]))
    return rows


def expected():
    """The same integrator by hand: preset on the load, one step down while early, one up once late."""
    rows, code, wait, window, balance, loaded = [], 32, 0, 0, 0, False
    for cycle in range(CYCLES):
        rows.append(code)
        if cycle == LOAD_CYCLE:
            code, wait, window, balance, loaded = PRESET, SETTLE, 0, 0, True
        elif loaded and wait:
            wait -= 1
        elif loaded:
            balance += 1 if cycle < LATE_CYCLE else -1
            window += 1
            if window == 16:
                code -= balance > 8
                code += balance < -8
                wait = 22 if abs(balance) > 8 else 0
                window, balance = 0, 0
    return rows


def main():
    folder = spice.run_folder("cosim_smoke")
    library = build_library(folder, SETTLE)
    spice.run(deck(folder, library, "outputs.txt"), folder, "cosim_smoke")
    table = spice.read_table(spice.run_dir(folder, "cosim_smoke") / "outputs.txt", [f"{net}_b" for net in OUTPUTS])
    seen = cycles(table)
    want = expected()
    # the outputs leave their power-up value at the first falling edge in reset
    mismatches = [cycle for cycle, (row, code) in enumerate(zip(seen, want)) if cycle and row[0] != code]
    for cycle, (code, lock, lost) in enumerate(seen):
        print(f"cycle {cycle:2d} trim {code:2d} lock {lock} lost {lost}")
    first_lock = next((cycle for cycle, row in enumerate(seen) if row[1]), -1)
    print(f"cosim_smoke.trim_mismatches = {len(mismatches)}")
    print(f"cosim_smoke.first_lock_cycle = {first_lock}")
    print(f"cosim_smoke.lost_cycles = {sum(row[2] for row in seen)}")
    return 0 if not mismatches and first_lock > 0 and not any(row[2] for row in seen) else 1


if __name__ == "__main__":
    os.environ.setdefault("MDLL_CORNER", "tt")
    sys.exit(main())

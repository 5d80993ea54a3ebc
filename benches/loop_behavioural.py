"""Closed loop of mdll_core on behavioural blocks, with chosen blocks taken from spice/."""

import argparse
import math
import sys
from pathlib import Path

from analysis.clock import crossings, detector_errors, lock_wander, start_error
from analysis.spice import SimulationError, corner, prelude, read_table, run, run_dir, signoff_mode, run_folder

ROOT = Path(__file__).resolve().parent.parent
STAND_INS = ROOT / "benches" / "behavioural"
BLOCKS = ["ref_buffer", "edge_mux", "delay_cell", "cap_bank", "ring_bias", "buffer_bias", "tap_buffer",
          "select_counter", "pfd", "charge_pump", "trim_dac", "loop_filter", "sampler", "divider",
          "output_buffer"]
KIT_BUFFER = "BUFx2_ASAP7_75t_R"
CORE_PORTS = ["ref_in", "b0", "b1", "b2", "t0", "t1", "t2", "t3", "t4", "t5", "i0", "i1", "n0", "n1", "n2", "inj_en",
              "cp_en", "pfd_reset", "p0", "p1", "hold", "early", "ring_div", "ref_clk", "clk_out", "phase_err", "vc_high",
              "vc_low", "ref_quiet"]

REF_PERIOD = 4e-9
REF_DELAY = 1e-9
HOLD_RELEASE = 3.5e-9
PUMP_START = 6e-9
POWER_UP = 200e-12
STEP = 0.5e-12
CYCLES = 80
WINDOW = 16

N_CODE = 4
BAND = 0
TRIM = 32
ICP_RANGE = 2
START_ERROR = 40e-12
CALIBRATION_VCTRL = (0.32, 0.40)
WINDOW_EDGE = 0.15

TIMED = ("hold", "pfd_reset")
SIGNALS = ["ref_q", "fb_q", "clk_out", "vctrl", "supply"]


def ratio():
    return 12 + 2 * N_CODE


def sources(vdd, pump, band):
    """Source value for every logic output of the core."""
    high = f"{vdd}"
    rise = f"0 0 {POWER_UP} {high}"
    levels = {f"b{bit}": band >> bit & 1 for bit in range(3)}
    levels.update({f"t{bit}": TRIM >> bit & 1 for bit in range(6)})
    levels.update({f"n{bit}": N_CODE >> bit & 1 for bit in range(3)})
    levels.update({f"i{bit}": ICP_RANGE >> bit & 1 for bit in range(2)})
    levels.update(inj_en=1, p0=0, p1=0, cp_en=1)
    values = {name: f"PWL({rise})" if level else "DC 0" for name, level in levels.items()}

    # hold falls in ref's low phase, so a ref rising edge launches the ring
    values["hold"] = f"PWL({rise} {HOLD_RELEASE} {high} {HOLD_RELEASE + 30e-12} 0)"

    # the pump is biased throughout and pfd_reset holds it until after the first injected edge
    if pump:
        values["pfd_reset"] = f"PWL({rise} {PUMP_START} {high} {PUMP_START + 30e-12} 0)"
    else:
        values["pfd_reset"] = f"PWL({rise})"
    return values


def buffers(values, every):
    """Source and kit buffer lines, and the net that reaches each core port.

    Unless every is set, the fixed codes share one buffer for each level, since each kit
    buffer costs about as much simulation time as the whole behavioural core.
    """
    lines, nets, groups = [], {}, {}
    for name, value in values.items():
        key = name if every or name in TIMED else value
        groups.setdefault(key, []).append(name)
    for index, (key, names) in enumerate(groups.items()):
        label = names[0] if len(names) == 1 else f"code{index}"
        lines.append(f"V{label} {label}_source 0 {values[names[0]]}")
        lines.append(f"xbuf_{label} 0 vlogic {label}_source {label} {KIT_BUFFER}")
        nets.update({name: label for name in names})
    return lines, nets


def kit_cells(blocks):
    """Kit cells instantiated by the named blocks under spice/."""
    cells = {KIT_BUFFER}
    for name in blocks:
        for line in (ROOT / "spice" / f"{name}.sp").read_text().split("\n"):
            words = line.split()
            if words and words[0][0] in "xX" and words[-1].endswith("_ASAP7_75t_R"):
                cells.add(words[-1])
    return sorted(cells)


def strap_resistors(path):
    """Raise the kit's 10 micro-ohm straps to 1 milliohm, since the operating point fails to converge with them."""
    lines = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "rR" and float(words[3]) < 1e-3:
            words[3] = "1e-3"
            line = " ".join(words)
        lines.append(line)
    path.write_text("\n".join(lines))


def deck(real, folder, vctrl, stop, pump, every, tail, band):
    vdd = corner()["vdd"]
    lines = ["* mdll_core closed loop on behavioural blocks"]
    lines += prelude(sorted(real) + kit_cells(real), folder)
    if not signoff_mode():
        strap_resistors(Path(folder) / "kit_cells.sp")
    lines += [f'.include "{STAND_INS / (name + ".sp")}"' for name in BLOCKS if name not in real]
    ring = ROOT / "spice" / "ring.sp"
    lines.append(f'.include "{ring if ring.exists() else STAND_INS / "ring.sp"}"')
    lines += [f'.include "{ROOT / "spice" / (name + ".sp")}"' for name in ("phase_check", "window_comparator", "ref_timer")]
    lines.append(f'.include "{ROOT / "spice" / "mdll_core.sp"}"')

    # supplies ramp up, since the kit buffers fail to start from zero at a step
    lines += ["", "* supplies", f"Vcore vdd 0 PWL(0 0 {POWER_UP} {{vdd}})", f"Vlogic vlogic 0 PWL(0 0 {POWER_UP} {{vdd}})"]

    lines += ["", "* reference through its source resistance",
              f"Vref ref_source 0 PULSE(0 {{vdd}} {REF_DELAY} 30p 30p {REF_PERIOD / 2 - 30e-12} {REF_PERIOD})",
              "Rref ref_source ref_in 200"]

    source_lines, nets = buffers(sources(vdd, pump, band), every)
    lines += ["", "* logic outputs through kit buffers"] + source_lines

    ports = [nets.get(port, port) for port in CORE_PORTS]
    lines += ["", "* core and its loads",
              f"xcore {' '.join(ports[:21])}", f"+ {' '.join(ports[21:])} vdd 0 mdll_core",
              "Cclk_out clk_out 0 {50f*cfactor}",
              "Cearly early 0 0.5f", "Cring_div ring_div 0 0.5f", "Cref_clk ref_clk 0 0.5f"]

    # uic: the operating point falls back to gmin stepping, which loses the .ic on vctrl
    lines += ["", f".ic v(xcore.vctrl)={vctrl}", ".option klu method=trap", f".tran {STEP} {stop} 0 {STEP} uic"]
    return "\n".join(lines + tail + [".end"]) + "\n"


def calibrate(real, folder, every, band):
    """Lock point and gain of the injected ring, from two runs with the pump held off."""
    first = REF_DELAY + REF_PERIOD
    tail = [f".meas tran {name} when v(xcore.mux_out)='vdd/2' rise={rise} td={HOLD_RELEASE}"
            for name, rise in (("launch", 1), ("start", 3), ("finish", 13))]
    points = CALIBRATION_VCTRL
    for attempt in range(2):
        frequencies = []
        for vctrl in points:
            found = run(deck(real, folder, vctrl, first + 0.85 * REF_PERIOD, False, every, tail, band),
                        folder, "calibrate")
            if not first < found["launch"] < first + 0.2e-9:
                raise SimulationError(f"first injected edge at {found['launch']:.4g} s, not after the hold release")
            frequencies.append(10 / (found["finish"] - found["start"]))
        low, high = points
        gain = math.log(frequencies[1] / frequencies[0]) / (high - low)
        lock = low + math.log(ratio() / REF_PERIOD / frequencies[0]) / gain
        for vctrl, frequency in zip(points, frequencies):
            print(f"ring at vctrl {vctrl:.3f} V: {frequency / 1e9:.4f} GHz")

        # a lock point outside the pair is measured again around itself
        if low <= lock <= high:
            break
        points = (lock - 0.02, lock + 0.02)

    start = lock - math.log(1 - START_ERROR / REF_PERIOD) / gain
    print(f"k_per_v = {gain:.4f}")
    print(f"vctrl_lock = {lock:.4f}")
    print(f"vctrl_start = {start:.4f}")
    vdd = corner()["vdd"]
    if not WINDOW_EDGE <= lock <= start <= vdd - WINDOW_EDGE:
        raise SimulationError(f"band {band} locks at vctrl {lock:.3f} V, outside the window")
    return start


def settle_cycle(errors, window, tolerance):
    """Number of cycles before every later error stays within tolerance of the final mean."""
    final = sum(errors[-window:]) / window
    cycle = len(errors)
    while cycle > 0 and abs(errors[cycle - 1] - final) < tolerance:
        cycle -= 1
    return cycle


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--real", default="", help="blocks taken from spice/, comma separated")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the pump starts")
    parser.add_argument("--vctrl", type=float, help="start vctrl, in place of the calibration runs")
    parser.add_argument("--band", type=int, default=BAND, choices=range(8), help="band code")
    parser.add_argument("--every-buffer", action="store_true", help="one kit buffer for every code bit")
    arguments = parser.parse_args()
    real = {name for name in arguments.real.split(",") if name}
    unknown = real - set(BLOCKS)
    if unknown:
        parser.error(f"no such block: {', '.join(sorted(unknown))}")

    folder = run_folder("loop_behavioural")
    start_vctrl = arguments.vctrl or calibrate(real, folder, arguments.every_buffer, arguments.band)

    vectors = "v(xcore.ref_q) v(xcore.fb_q) v(clk_out) v(xcore.vctrl) i(vcore)"
    stop = PUMP_START + (arguments.cycles + 0.8) * REF_PERIOD
    tail = [f".save {vectors}", ".control", "run", f"wrdata loop.txt {vectors}", ".endc"]
    run(deck(real, folder, start_vctrl, stop, True, arguments.every_buffer, tail, arguments.band), folder, "loop")
    table = read_table(run_dir(folder, "loop") / "loop.txt", SIGNALS)
    vdd = corner()["vdd"]

    time = table["time"]
    ref_edges = [edge for edge in crossings(time, table["ref_q"], vdd / 2, "rise") if edge > PUMP_START]
    fb_edges = [edge for edge in crossings(time, table["fb_q"], vdd / 2, "rise") if edge > PUMP_START]
    try:
        errors = list(detector_errors(ref_edges, fb_edges))
    except ValueError as error:
        raise SimulationError(f"detector edges do not pair: {error}") from None
    if len(errors) < WINDOW + 1:
        raise SimulationError(f"{len(errors)} detector errors, fewer than {WINDOW + 1}")

    window = [index for index, value in enumerate(time) if value >= time[-1] - WINDOW * REF_PERIOD]
    charge = sum((time[index] - time[index - 1]) * (table["supply"][index] + table["supply"][index - 1]) / 2
                 for index in window[1:])
    tail_errors = errors[-WINDOW:]
    for cycle, error in enumerate(errors, 1):
        print(f"cycle {cycle:3d}  error {error * 1e12:8.3f} ps")
    print(f"start_error_ps = {start_error(errors) * 1e12:.3f}")
    print(f"lock_error_ps = {sum(tail_errors) / WINDOW * 1e12:.3f}")
    print(f"lock_wander_ps = {lock_wander(errors, WINDOW) * 1e12:.3f}")
    print(f"lock_cycles = {settle_cycle(errors, WINDOW, 0.5e-12)}")
    print(f"vctrl_end = {table['vctrl'][-1]:.4f}")
    clock = crossings(time[window[0]:], table["clk_out"][window[0]:], vdd / 2, "rise")
    print(f"clk_out_ghz = {(len(clock) - 1) / (clock[-1] - clock[0]) / 1e9 if len(clock) > 1 else 0:.4f}")
    print(f"power_mw = {-vdd * charge / (time[window[-1]] - time[window[0]]) * 1e3:.3f}")


if __name__ == "__main__":
    sys.exit(main())

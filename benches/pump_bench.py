"""Testbench for the pfd, charge_pump, trim_dac and loop_filter blocks at one corner."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.spice import SimulationError, bench_main, corner, prelude, run, run_folder  # noqa: E402

FLOP = "DFFASRHQNx1_ASAP7_75t_R"
DRIVER = "INVx2_ASAP7_75t_R"
TRIM_CODES = (0, 16, 31, 32, 33, 48, 63)
REF_PERIOD = 4e-9
EDGE = 1.5e-9
PUMP_PULSE = 100e-12
SETTLE = 5e-9
SETTLE_ERROR = 0.02

# The kit flops can leave the operating point without a solution unless every node has a
# weak path to ground, so the decks with them carry rshunt (0.7 nA at most a node).
SHUNT = ".option rshunt=1e9"


def supplies():
    return ["vsup vdd 0 {vdd}", "vss vss 0 0"]


def loop_deck(title, folder, code, vctrl, rst=0, skew=0.0):
    """PFD, pump and trim on a held vctrl, with ref and fb edges through kit inverters."""
    bits = [f"vt{bit} t{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(6)]
    edges = []
    for name, delay in (("ref", EDGE), ("fb", EDGE + skew)):
        edges += [f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay} 20p 20p 1.5n {REF_PERIOD})",
                  f"x{name}_a vss vdd {name}_src {name}_n {DRIVER}",
                  f"x{name}_b vss vdd {name}_n {name}_q {DRIVER}"]
    return [f"* pump bench, {title}"] + prelude(["pfd", "charge_pump", "trim_dac", FLOP, DRIVER], folder) + \
        supplies() + edges + bits + [
            f"vrst rst 0 {{{rst}*vdd}}", "ven en 0 {vdd}", f"vhold vctrl 0 {vctrl:.4f}",
            "xpfd ref_q fb_q rst up upb dn dnb vdd vss pfd",
            "xpump up upb dn dnb en vctrl vdd vss charge_pump",
            "xtrim up dn t0 t1 t2 t3 t4 t5 vctrl vdd vss trim_dac",
            SHUNT]


def reset_pulse(folder, vctrl):
    """UP and DN overlap for coincident edges, with the pump and trim as the load."""
    lines = loop_deck("pfd reset pulse", folder, 32, vctrl) + [
        f".tran 0.5p {EDGE + 0.5e-9} 0 0.5p",
        f".meas tran up_rise when v(up)='vdd/2' rise=1 td={EDGE - 0.1e-9}",
        f".meas tran dn_rise when v(dn)='vdd/2' rise=1 td={EDGE - 0.1e-9}",
        f".meas tran up_fall when v(up)='vdd/2' fall=1 td={EDGE - 0.1e-9}",
        f".meas tran dn_fall when v(dn)='vdd/2' fall=1 td={EDGE - 0.1e-9}",
        f".meas tran upb_fall when v(upb)='vdd/2' fall=1 td={EDGE - 0.1e-9}",
        f".meas tran dnb_fall when v(dnb)='vdd/2' fall=1 td={EDGE - 0.1e-9}"]
    result = run("\n".join(lines), folder, "reset_pulse")
    return {"pulse": min(result["up_fall"], result["dn_fall"]) - max(result["up_rise"], result["dn_rise"]),
            "delay": result["up_rise"] - EDGE,
            "skew": max(abs(result["upb_fall"] - result["up_rise"]), abs(result["dnb_fall"] - result["dn_rise"]))}


def pfd_held(folder, vctrl):
    """Highest up and dn while rst is held high through a pair of skewed edges."""
    lines = loop_deck("pfd held in reset", folder, 32, vctrl, rst=1, skew=200e-12) + [
        f".tran 1p {EDGE + 1e-9}",
        f".meas tran up_max max v(up) from={EDGE - 0.1e-9} to={EDGE + 1e-9}",
        f".meas tran dn_max max v(dn) from={EDGE - 0.1e-9} to={EDGE + 1e-9}"]
    result = run("\n".join(lines), folder, "pfd_held")
    return max(result["up_max"], result["dn_max"])


def cycle_charge(folder, code, vctrl):
    """Net charge into vctrl over one reference cycle for coincident edges."""
    lines = loop_deck(f"trim code {code}", folder, code, vctrl) + [
        f".tran 1p {EDGE + REF_PERIOD - 0.5e-9}",
        f".meas tran charge integ i(vhold) from={EDGE - 0.5e-9} to={EDGE + REF_PERIOD - 0.5e-9}"]
    return run("\n".join(lines), folder, f"cycle_{code}")["charge"]


def pulse_wave(start, width, high):
    """A pulse of vdd (or its complement) from start for width, with 5 ps edges."""
    low_level, high_level = ("0", "{vdd}") if high else ("{vdd}", "0")
    return (f"pwl(0 {low_level} {start} {low_level} {start + 5e-12} {high_level} "
            f"{start + width} {high_level} {start + width + 5e-12} {low_level})")


def pump_charge(folder, name, vctrl):
    """Charge that one UP or DN pulse delivers, after the balance loop has settled at vctrl."""
    start = SETTLE
    wave = {signal: ("0" if signal in ("up", "dn") else "{vdd}") for signal in ("up", "upb", "dn", "dnb")}
    wave[name] = pulse_wave(start, PUMP_PULSE, True)
    wave[name + "b"] = pulse_wave(start, PUMP_PULSE, False)
    lines = [f"* pump bench, {name} pulse"] + prelude(["charge_pump"], folder) + supplies() + [
        f"v{signal} {signal} 0 {value}" for signal, value in wave.items()] + [
        "ven en 0 {vdd}", f"vhold vctrl 0 {vctrl:.4f}",
        "xpump up upb dn dnb en vctrl vdd vss charge_pump",
        f".tran 1p {start + 1e-9}",
        f".meas tran charge integ i(vhold) from={start - 0.2e-9} to={start + 0.6e-9}",
        f".meas tran idle integ i(vhold) from={start - 1e-9} to={start - 0.2e-9}"]
    result = run("\n".join(lines), folder, f"pump_{name}")
    # the idle current over the same span is taken out
    return result["charge"] - result["idle"]


def pump_currents(folder, values):
    """UP and DN currents over the vctrl window and the worst mismatch."""
    low, high = 0.15, values["vdd"] - 0.15
    window = [low + (high - low) * step / 4 for step in range(5)]
    worst, middle = 0.0, None
    for vctrl in window:
        up = pump_charge(folder, "up", vctrl) / PUMP_PULSE
        dn = -pump_charge(folder, "dn", vctrl) / PUMP_PULSE
        if up <= 0 or dn <= 0:
            raise SimulationError(f"pump currents have the wrong sign at {vctrl:.3f} V")
        worst = max(worst, 200 * abs(up - dn) / (up + dn))
        if vctrl == window[2]:
            middle = (up, dn)
    return middle[0], middle[1], worst


def pump_disabled(folder, values):
    """Largest current into vctrl with en low and UP or DN held on."""
    worst = 0.0
    for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        lines = [f"* pump bench, {name} held with en low"] + prelude(["charge_pump"], folder) + supplies() + [
            f"vup up 0 {{{up}*vdd}}", f"vupb upb 0 {{{1 - up}*vdd}}",
            f"vdn dn 0 {{{dn}*vdd}}", f"vdnb dnb 0 {{{1 - dn}*vdd}}",
            "ven en 0 0", f"vhold vctrl 0 {values['vdd'] / 2:.4f}",
            "xpump up upb dn dnb en vctrl vdd vss charge_pump",
            ".tran 1p 20p", ".meas tran leak avg i(vhold) from=10p to=20p"]
        worst = max(worst, abs(run("\n".join(lines), folder, f"pump_off_{name}")["leak"]))
    return worst


def filter_leakage(folder, values):
    """Worst leakage of the preset switches with both preset bits low."""
    worst = 0.0
    for index, vctrl in enumerate((0.15, values["vdd"] / 2, values["vdd"] - 0.15)):
        lines = [f"* filter leakage at {vctrl:.3f} V"] + prelude(["loop_filter"], folder) + \
            supplies() + ["vp0 p0 0 0", "vp1 p1 0 0", f"vhold vctrl 0 {vctrl:.4f}",
                          "xfilter vctrl p0 p1 vdd vss loop_filter",
                          ".tran 1p 20p", ".meas tran leak avg i(vhold) from=10p to=20p"]
        worst = max(worst, abs(run("\n".join(lines), folder, f"leak_{index}")["leak"]))
    return worst


def filter_presets(folder, values):
    """Each preset from the far side of the window: worst remaining error after 5 ns, and the ladder's idle current."""
    vdd = values["vdd"]
    worst = 0.0
    for name, p0, p1, start, target in (("mid", 1, 0, 0.0, vdd / 2), ("top", 0, 1, 0.0, vdd - 0.15),
                                        ("bottom", 1, 1, vdd, 0.15)):
        lines = [f"* filter preset {name}"] + prelude(["loop_filter"], folder) + supplies() + [
            f"vp0 p0 0 pwl(0 0 10p 0 11p {p0 * vdd})", f"vp1 p1 0 pwl(0 0 10p 0 11p {p1 * vdd})",
            "xfilter vctrl p0 p1 vdd vss loop_filter", f".ic v(vctrl)={start}",
            f".tran 5p {SETTLE + 3e-9} uic",
            f".meas tran early find v(vctrl) at={SETTLE + 11e-12}",
            f".meas tran final find v(vctrl) at={SETTLE + 3e-9}"]
        result = run("\n".join(lines), folder, f"preset_{name}")
        worst = max(worst, abs(result["early"] - result["final"]) / abs(result["final"] - start))
        if abs(result["final"] - target) > 0.03:
            raise SimulationError(f"preset {name} settles at {result['final']:.3f} V, not {target:.3f} V")
    lines = ["* filter idle supply"] + prelude(["loop_filter"], folder) + supplies() + [
        "vp0 p0 0 0", "vp1 p1 0 0", f"vhold vctrl 0 {vdd / 2:.4f}", "xfilter vctrl p0 p1 vdd vss loop_filter",
        ".tran 1p 20p", ".meas tran idd avg i(vsup) from=10p to=20p"]
    idle = abs(run("\n".join(lines), folder, "preset_idle")["idd"])
    return worst, idle


def measure(folder):
    values = corner()
    middle = values["vdd"] / 2
    icp_up, icp_dn, mismatch = pump_currents(folder, values)
    icp = (icp_up + icp_dn) / 2
    reset = reset_pulse(folder, middle)
    # the lock point moves by the net charge a cycle over Icp
    offsets = {code: cycle_charge(folder, code, middle) / icp for code in TRIM_CODES}
    steps = [(offsets[b] - offsets[a]) / (b - a) for a, b in zip(TRIM_CODES, TRIM_CODES[1:])]
    leak = filter_leakage(folder, values)
    settle, ladder_idle = filter_presets(folder, values)
    return {
        "pfd_reset_ps": reset["pulse"] * 1e12,
        "pfd_delay_ps": reset["delay"] * 1e12,
        "pfd_skew_ps": reset["skew"] * 1e12,
        "pfd_held_max_v": pfd_held(folder, middle),
        "icp_up_ua": icp_up * 1e6,
        "icp_dn_ua": icp_dn * 1e6,
        "cp_mismatch_pct": mismatch,
        "icp_over_cf_rel": icp / 30e-6 / values["cfactor"],
        "cp_disabled_na": pump_disabled(folder, values) * 1e9,
        "trim_step_ps": (offsets[63] - offsets[0]) / 63 * 1e12,
        "trim_step_min_ps": min(steps) * 1e12,
        "trim_step_max_ps": max(steps) * 1e12,
        "trim_range_low_ps": (offsets[0] - offsets[32]) * 1e12,
        "trim_range_high_ps": (offsets[63] - offsets[32]) * 1e12,
        "pump_offset_ps": offsets[32] * 1e12,
        "filter_leak_offset_ps": leak * REF_PERIOD / icp * 1e12,
        "preset_error_pct": settle * 100,
        "ladder_idle_ua": ladder_idle * 1e6,
    }


def main():
    folder = run_folder("pump")
    return bench_main(measure, folder, "pump bench")


if __name__ == "__main__":
    sys.exit(main())

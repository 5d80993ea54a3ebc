"""Testbench for the pfd, charge_pump, trim_dac and loop_filter blocks at one corner."""
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.spice import SimulationError, corner, prelude, read_table, run, work_folder  # noqa: E402

KIT = ["DFFASRHQNx1_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
       "INVx2_ASAP7_75t_R"]
TRIM_CODES = (0, 16, 31, 32, 33, 48, 63)
REF_PERIOD = 4e-9
EDGE = 100e-12

# The kit cells can leave the operating point without a solution unless every node has a
# weak path to ground, so the decks with kit cells carry rshunt (0.7 nA at most a node).
SHUNT = ".option rshunt=1e9"


def supplies():
    return ["vsup vdd 0 {vdd}", "vss vss 0 0"]


def reset_pulse(folder):
    """UP and DN overlap for coincident edges, with the pump's switches as the load."""
    lines = ["* pump bench, pfd reset pulse"] + prelude(["pfd", "charge_pump"] + KIT, folder) + supplies() + [
        f"vref ref_src 0 pulse(0 {{vdd}} {EDGE} 20p 20p 1.5n {REF_PERIOD})",
        f"vfb fb_src 0 pulse(0 {{vdd}} {EDGE} 20p 20p 1.5n {REF_PERIOD})",
        "xref_a vss vdd ref_src ref_n INVx2_ASAP7_75t_R",
        "xref_b vss vdd ref_n ref_q INVx2_ASAP7_75t_R",
        "xfb_a vss vdd fb_src fb_n INVx2_ASAP7_75t_R",
        "xfb_b vss vdd fb_n fb_q INVx2_ASAP7_75t_R",
        "vrst rst 0 0",
        "ven en 0 {vdd}",
        "xpfd ref_q fb_q rst up upb dn dnb vdd vss pfd",
        "xpump up upb dn dnb en vctrl vdd vss charge_pump",
        "vhold vctrl 0 {vdd/2}",
        SHUNT,
        ".tran 0.5p 400p 0 0.5p",
        ".meas tran up_rise when v(up)='vdd/2' rise=1",
        ".meas tran dn_rise when v(dn)='vdd/2' rise=1",
        ".meas tran up_fall when v(up)='vdd/2' fall=1",
        ".meas tran dn_fall when v(dn)='vdd/2' fall=1",
        ".end"]
    result = run("\n".join(lines), folder, "reset_pulse")
    return min(result["up_fall"], result["dn_fall"]) - max(result["up_rise"], result["dn_rise"])


def trim_current(folder, code, vctrl):
    """Net trim current into vctrl with UP and DN both held on, as during the reset pulse."""
    bits = [f"vt{bit} t{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(6)]
    lines = [f"* pump bench, trim code {code}"] + prelude(["trim_dac", "NAND2x1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"],
                                                       folder) + supplies() + bits + [
        "vup up 0 {vdd}", "vdn dn 0 {vdd}", f"vhold vctrl 0 {vctrl:.4f}",
        "xtrim up dn t0 t1 t2 t3 t4 t5 vctrl vdd vss trim_dac",
        SHUNT,
        ".tran 1p 10p",
        ".meas tran net find i(vhold) at=10p",
        ".end"]
    return run("\n".join(lines), folder, f"trim_{code}")["net"]


def pump_currents(folder, values):
    """UP and DN currents over the vctrl window, each switch pair held by sources."""
    low, high = 0.15, values["vdd"] - 0.15
    table = {}
    for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        data = Path(folder) / f"pump_{name}.txt"
        lines = [f"* pump currents, {name}"] + prelude(["charge_pump"], folder) + supplies() + [
            f"vup up 0 {{{up}*vdd}}", f"vupb upb 0 {{{1 - up}*vdd}}",
            f"vdn dn 0 {{{dn}*vdd}}", f"vdnb dnb 0 {{{1 - dn}*vdd}}",
            "ven en 0 {vdd}",
            "vhold vctrl 0 0.35",
            "xpump up upb dn dnb en vctrl vdd vss charge_pump",
            ".control",
            f"dc vhold {low:.4f} {high:.4f} 0.01",
            f"wrdata {data.name} i(vhold)",
            ".endc",
            ".end"]
        run("\n".join(lines), folder, f"pump_{name}")
        table[name] = read_table(data, ["i"])
    up = table["up"]["i"]
    dn = [-value for value in table["dn"]["i"]]
    voltages = table["up"]["time"]
    if len(up) != len(dn) or min(up) <= 0 or min(dn) <= 0:
        raise SimulationError("pump currents have the wrong sign or length")
    middle = min(range(len(voltages)), key=lambda index: abs(voltages[index] - values["vdd"] / 2))
    mismatch = max(200 * abs(u - d) / (u + d) for u, d in zip(up, dn))
    return up[middle], dn[middle], mismatch


def filter_leakage(folder, values):
    """Worst leakage of the preset switches with both preset bits low."""
    worst = 0.0
    for index, vctrl in enumerate((0.15, values["vdd"] / 2, values["vdd"] - 0.15)):
        lines = [f"* filter leakage at {vctrl:.3f} V"] + prelude(["loop_filter", "NAND2x1_ASAP7_75t_R"], folder) + \
            supplies() + ["vp0 p0 0 0", "vp1 p1 0 0", f"vhold vctrl 0 {vctrl:.4f}",
                          "xfilter vctrl p0 p1 vdd vss loop_filter",
                          ".tran 1p 20p", ".meas tran leak avg i(vhold) from=10p to=20p", ".end"]
        worst = max(worst, abs(run("\n".join(lines), folder, f"leak_{index}")["leak"]))
    return worst


def measure(folder):
    values = corner()
    icp_up, icp_dn, mismatch = pump_currents(folder, values)
    icp = (icp_up + icp_dn) / 2
    reset = reset_pulse(folder)
    # lock-point shift a cycle is the net charge over icp, the trim acting for the reset pulse
    offsets = {code: trim_current(folder, code, values["vdd"] / 2) * reset / icp for code in TRIM_CODES}
    steps = [(offsets[b] - offsets[a]) / (b - a) for a, b in zip(TRIM_CODES, TRIM_CODES[1:])]
    leak = filter_leakage(folder, values)
    return {
        "pfd_reset_ps": reset * 1e12,
        "icp_up_ua": icp_up * 1e6,
        "icp_dn_ua": icp_dn * 1e6,
        "cp_mismatch_pct": mismatch,
        "trim_step_ps": (offsets[63] - offsets[0]) / 63 * 1e12,
        "trim_step_min_ps": min(steps) * 1e12,
        "trim_step_max_ps": max(steps) * 1e12,
        "trim_range_low_ps": (offsets[0] - offsets[32]) * 1e12,
        "trim_range_high_ps": (offsets[63] - offsets[32]) * 1e12,
        "pump_offset_ps": (offsets[32] + (icp_up - icp_dn) * reset / icp) * 1e12,
        "filter_leak_offset_ps": leak * REF_PERIOD / icp * 1e12,
    }


def main():
    folder = work_folder(os.environ.get("MDLL_RUN_DIR", Path(tempfile.gettempdir()) / "pump_bench"))
    try:
        figures = measure(folder)
    except SimulationError as error:
        print(f"pump_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

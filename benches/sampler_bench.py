import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.spice import SimulationError, corner, prelude, run, work_folder

PERIOD = 4e-9
EDGE = 30e-12
START = 0.5e-9
PRESET = 60e-12
WINDOW = 20e-12
STEPS = 10
KIT = ["INVx1_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]

# cycle 0 sets early, 1 is tested, 2 clears early, 3 is tested again
SHIFTS = (-PRESET, 0.0, PRESET, 0.0)


def fb_source(dt, vdd, center):
    points = [(0.0, 0.0)]
    for cycle, shift in enumerate(SHIFTS):
        rise = START + cycle * PERIOD + center + dt + shift
        fall = START + cycle * PERIOD + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def deck(dt, center, folder, cells=("ref_buffer", "sampler")):
    vdd = corner()["vdd"]
    half = vdd / 2
    lines = ["* sampler time offset"] + prelude(list(cells) + KIT, folder)
    lines += [
        "vss vss 0 0",
        "",
        "* supplies ramp up, since the kit cells find no operating point at full supply",
        "vsupply vdd vss pwl(0 0 100p {vdd})",
        "venable enable vss pwl(0 0 100p {vdd})",
        "",
        "* reference through its source impedance",
        f"vref ref_src vss pulse(0 {vdd} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "rref ref_src ref_in 200",
        "xbuffer ref_in ref ref_clk vdd vss ref_buffer",
        "",
        "* feedback edge, shifted per cycle",
        f"vfb fb_src vss pwl({fb_source(dt, vdd, center)})",
        "rfb fb_src fb_in 200",
        "xfb1 vss vdd fb_in fb_mid INVx1_ASAP7_75t_R",
        "xfb2 vss vdd fb_mid fb INVx1_ASAP7_75t_R",
        "cw_fb_mid fb_mid vss {cwire}",
        "cw_fb fb vss {cwire}",
        "",
        "* loads as in the core",
        "xref_mux vss vdd ref enable ref_mux_y NAND2x1_ASAP7_75t_R",
        "xref_gate vss vdd ref enable ref_gate_y NAND2x1_ASAP7_75t_R",
        "xfb_mux vss vdd fb enable fb_mux_y NAND2x1_ASAP7_75t_R",
        "xfb_gate vss vdd fb enable fb_gate_y NAND2x1_ASAP7_75t_R",
        "xlogic vss vdd ref_clk vss logic_qn DFFHQNx1_ASAP7_75t_R",
        "xsampler ref fb early vdd vss sampler",
        "",
        f".tran 0.5p {START + 3 * PERIOD + PERIOD / 2 + 0.2e-9:.4e} 0 0.5p",
        ".option klu method=trap",
    ]
    for cycle in (1, 3):
        read = START + cycle * PERIOD + PERIOD / 2 - 0.1e-9
        lines += [
            f".meas tran early{cycle} find v(early) at={read:.6e}",
            f".meas tran tref{cycle} when v(ref)={half} rise={cycle + 1}",
            f".meas tran tfb{cycle} when v(fb)={half} rise={cycle + 1}",
        ]
    lines += [
        f".meas tran ref_slew trig v(ref) val={0.2 * vdd} rise=2 targ v(ref) val={0.8 * vdd} rise=2",
        f".meas tran fb_slew trig v(fb) val={0.2 * vdd} rise=2 targ v(fb) val={0.8 * vdd} rise=2",
        f".meas tran ref_delay trig v(ref_in) val={half} rise=2 targ v(ref) val={half} rise=2",
        f".meas tran early_set find v(early) at={START + PERIOD - 0.1e-9:.6e}",
        f".meas tran early_clear find v(early) at={START + 3 * PERIOD - 0.1e-9:.6e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decide(dt, center, folder, name):
    vdd = corner()["vdd"]
    result = run(deck(dt, center, folder), folder, name)
    if result["early_set"] < 0.8 * vdd or result["early_clear"] > 0.2 * vdd:
        raise SimulationError(f"{name}: the latch did not follow the preset cycles")
    votes = [result[f"early{cycle}"] > vdd / 2 for cycle in (1, 3)]
    if votes[0] != votes[1]:
        raise SimulationError(f"{name}: decision depends on the previous one at dt = {dt * 1e12:.3f} ps")
    skew = sum(result[f"tfb{cycle}"] - result[f"tref{cycle}"] for cycle in (1, 3)) / 2
    return votes[0], skew, result


def measure(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # align the two edges at the sampler pins
    _, skew, first = decide(0.0, 0.0, folder, "sampler_align")
    center = -skew

    low, high = -WINDOW, WINDOW
    early_low, skew_low, _ = decide(low, center, folder, "sampler_low")
    early_high, skew_high, _ = decide(high, center, folder, "sampler_high")
    if not early_low or early_high:
        raise SimulationError("sampler decision does not flip inside the search window")
    for step in range(STEPS):
        middle = (low + high) / 2
        early, skew, _ = decide(middle, center, folder, f"sampler_step{step}")
        if early:
            low, skew_low = middle, skew
        else:
            high, skew_high = middle, skew

    return {"sampler_offset_ps": (skew_low + skew_high) / 2 * 1e12,
            "ref_slew_ps": first["ref_slew"] * 1e12,
            "fb_slew_ps": first["fb_slew"] * 1e12,
            "ref_delay_ps": first["ref_delay"] * 1e12}


def main():
    folder = work_folder(f"/tmp/work/sampler/{corner()['name'] or 'signoff'}")
    try:
        figures = measure(folder)
    except SimulationError as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

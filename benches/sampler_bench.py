import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.spice import SimulationError, bench_main, corner, prelude, run, run_folder

PERIOD = 4e-9
EDGE = 30e-12
START = 0.5e-9
PRESET = 60e-12
WINDOW = 8e-12
STEPS = 8
KIT = ["INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]

# The kit NAND2x1 with one input held high stalls ngspice (time step too small), so its
# devices stand in for it as loads, without the cell's extracted parasitics.
NAND_LOAD = [
    ".subckt nand_load a b y vdd vss",
    "Na_n y a mid vss nmos_rvt l=21n nfin=6",
    "Nb_n mid b vss vss nmos_rvt l=21n nfin=6",
    "Na_p y a vdd vdd pmos_rvt l=21n nfin=3",
    "Nb_p y b vdd vdd pmos_rvt l=21n nfin=3",
    "Cw_mid mid vss {cwire}",
    "Cw_y y vss {cwire}",
    ".ends nand_load",
]

# cycle 0 sets early, 1 is tested, 2 clears early, 3 is tested again
SHIFTS = (-PRESET, 0.0, PRESET, 0.0)


def fb_source(dt, vdd, center):
    points = [(0.0, 0.0)]
    for cycle, shift in enumerate(SHIFTS):
        rise = START + cycle * PERIOD + center + dt + shift
        fall = START + cycle * PERIOD + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def deck(dt, center, folder, timing=False, cells=("ref_buffer", "sampler")):
    vdd = corner()["vdd"]
    half = round(vdd / 2, 4)
    lines = ["* sampler time offset"] + prelude(list(cells) + KIT, folder)
    lines += NAND_LOAD + [
        "vss vss 0 0",
        "",
        "* supplies ramp up, since the kit cells find no operating point at full supply",
        "vsupply vdd vss pwl(0 0 100p {vdd})",
        "venable enable vss pwl(0 0 100p {vdd})",
        "",
        "* reference through its source impedance",
        f"vref ref_src vss pulse(0 {vdd} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "rref ref_src ref_in 200",
        "cw_ref_in ref_in vss {cwire}",
        "xbuffer ref_in ref ref_clk vdd vss ref_buffer",
        "",
        "* feedback edge, shifted per cycle",
        f"vfb fb_src vss pwl({fb_source(dt, vdd, center)})",
        "rfb fb_src fb_in 200",
        "cw_fb_in fb_in vss {cwire}",
        "xfb1 vss vdd fb_in fb_mid INVx1_ASAP7_75t_R",
        "xfb2 vss vdd fb_mid fb INVx1_ASAP7_75t_R",
        "cw_fb_mid fb_mid vss {cwire}",
        "cw_fb fb vss {cwire}",
        "",
        "* loads as in the core",
        "xref_mux ref enable ref_mux_y vdd vss nand_load",
        "xref_gate ref enable ref_gate_y vdd vss nand_load",
        "xfb_mux fb enable fb_mux_y vdd vss nand_load",
        "xfb_gate fb enable fb_gate_y vdd vss nand_load",
        "xlogic vss vdd ref_clk vss logic_qn DFFHQNx1_ASAP7_75t_R",
        "xsampler ref fb early vdd vss sampler",
        "",
        f".tran 0.5p {START + 3 * PERIOD + PERIOD / 2 + 0.2e-9:.4e} 0 0.5p",
        ".option klu method=trap abstol=1e-10 vntol=1e-5",
    ]
    for cycle in (1, 3):
        edge = START + cycle * PERIOD - 0.2e-9
        read = START + cycle * PERIOD + PERIOD / 2 - 0.1e-9
        lines += [
            f".meas tran early{cycle} find v(early) at={read:.6e}",
            f".meas tran tref{cycle} when v(ref)={half} rise=1 td={edge:.6e}",
            f".meas tran tfb{cycle} when v(fb)={half} rise=1 td={edge:.6e}",
        ]
    edge = START + PERIOD - 0.2e-9
    clear = START + 2 * PERIOD - 0.2e-9
    lines += [
        f".meas tran ref_slew trig v(ref) val={0.2 * vdd:.4f} td={edge:.6e} rise=1 "
        f"targ v(ref) val={0.8 * vdd:.4f} td={edge:.6e} rise=1",
        f".meas tran fb_slew trig v(fb) val={0.2 * vdd:.4f} td={edge:.6e} rise=1 "
        f"targ v(fb) val={0.8 * vdd:.4f} td={edge:.6e} rise=1",
        f".meas tran ref_delay trig v(ref_in) val={half:.4f} td={edge:.6e} rise=1 "
        f"targ v(ref) val={half:.4f} td={edge:.6e} rise=1",
        f".meas tran early_set find v(early) at={START + PERIOD - 0.1e-9:.6e}",
        f".meas tran early_clear find v(early) at={START + 3 * PERIOD - 0.1e-9:.6e}",
    ]
    if timing:
        # only the aligned run is sure to clear early in cycle 2
        lines += [f".meas tran early_delay trig v(ref) val={half:.4f} td={clear:.6e} rise=1 "
                  f"targ v(early) val={half:.4f} td={clear:.6e} fall=1"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def decide(dt, center, folder, name, timing=False):
    vdd = corner()["vdd"]
    result = run(deck(dt, center, folder, timing), folder, name)
    if result["early_set"] < 0.8 * vdd or result["early_clear"] > 0.2 * vdd:
        raise SimulationError(f"{name}: the latch did not follow the preset cycles")
    # early counts only when it holds from either previous state
    votes = [result[f"early{cycle}"] > vdd / 2 for cycle in (1, 3)]
    skew = sum(result[f"tfb{cycle}"] - result[f"tref{cycle}"] for cycle in (1, 3)) / 2
    return all(votes), skew, result


def measure(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # align the two edges at the sampler pins
    _, skew, first = decide(0.0, 0.0, folder, "sampler_align", timing=True)
    center = -skew

    low, high = -WINDOW, WINDOW
    skew_low = skew_high = None
    for step in range(STEPS):
        middle = (low + high) / 2
        early, skew, _ = decide(middle, center, folder, f"sampler_step{step}")
        if early:
            low, skew_low = middle, skew
        else:
            high, skew_high = middle, skew

    if skew_low is None or skew_high is None:
        raise SimulationError("sampler decision does not flip inside the search window")
    return {"sampler_offset_ps": (skew_low + skew_high) / 2 * 1e12,
            "ref_slew_ps": first["ref_slew"] * 1e12,
            "fb_slew_ps": first["fb_slew"] * 1e12,
            "ref_delay_ps": first["ref_delay"] * 1e12,
            "early_delay_ps": first["early_delay"] * 1e12}


def main():
    folder = run_folder("sampler")
    return bench_main(measure, folder, "sampler bench")


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.spice import SimulationError, bench_main, corner, prelude, run, run_folder

# 1.2 ns leaves every node settled before each edge: against 2 ns, half the reference's
# period, it moved the offset at tt by 0.005 ps and no delay or slew by over 0.001 ps, and cut
# the bench's CPU by a quarter
PERIOD = 1.2e-9
EDGE = 30e-12
START = 0.5e-9
PRESET = 60e-12
# A 2 ps window, twice the 1 ps offset budget, in five halvings resolves 0.125 ps, an eighth of
# the budget. An offset within 1.875 ps runs the same decisions as a 4 ps window in six
# halvings, less its run at 2 ps, and one beyond fails the search.
WINDOW = 2e-12
STEPS = 5
RESOLUTION = WINDOW / 2 ** (STEPS - 1)
REALIGNS = 3
KIT = ["DFFHQNx1_ASAP7_75t_R"]
CELLS = ("ref_buffer", "sampler", "edge_mux", "delay_cell", "cap_bank", "ring_bias", "buffer_bias", "tap_buffer")
CONTROL = 1e3
# 1 ps moved the offset at tt by 0.01 ps against 0.5 ps (0.193 against 0.180 ps, inside the
# search's 0.125 ps resolution) and the delays by 0.05 ps, at half the cost
MAX_STEP = 1e-12

# the two cells and the tap buffer take this much longer than the ref buffer, so the fb
# drive leads to bring the two edges together at the sampler before the search
FB_LEAD = 47e-12

# band and control voltage of the N = 20 lock point at tt
BAND = 0
VCTRL = 0.334

# copy of the select counter's pfd qualifier, the third load on ref and on fb
QUALIFIER = [
    ".subckt qualifier_load a b y vdd vss",
    "Na_n y a mid vss nmos_rvt l=21n nfin=2",
    "Nb_n mid b vss vss nmos_rvt l=21n nfin=2",
    "Na_p y a vdd vdd pmos_rvt l=21n nfin=2",
    "Nb_p y b vdd vdd pmos_rvt l=21n nfin=2",
    "No_n q y vss vss nmos_rvt l=21n nfin=2",
    "No_p q y vdd vdd pmos_rvt l=21n nfin=2",
    "Cw_mid mid vss {cwire}",
    "Cw_y y vss {cwire}",
    "Cw_q q vss {cwire}",
    ".ends qualifier_load",
]

# cycle 0 clears early, 1 sets it, 2 is tested, 3 clears early, 4 is tested again
SHIFTS = (PRESET, -PRESET, 0.0, PRESET, 0.0)
TESTED = (2, 4)


def cycle_start(cycle, first):
    """Time of the reference edge of a cycle, in a run whose first cycle is first."""
    return START + (cycle - first) * PERIOD


def fb_source(dt, vdd, center, first):
    """Drive for the first delay cell; fb rises two cells and a tap buffer after each falling edge."""
    points = [(0.0, vdd)]
    for cycle, shift in enumerate(SHIFTS[first:], first):
        fall = cycle_start(cycle, first) - FB_LEAD + center + dt + shift
        rise = cycle_start(cycle, first) + PERIOD / 2
        points += [(fall, vdd), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def deck(dt, center, folder, timing=False, cells=CELLS):
    # Cycle 0 only clears early for the early_delay measure of cycle 1, so the search runs start
    # at cycle 1, whose preset sets early from any state. At tt and ff the search made the same
    # decisions and its skews moved by under 0.01 ps.
    first = 0 if timing else 1
    vdd = corner()["vdd"]
    half = round(vdd / 2, 4)
    codes = {f"b{index}": (BAND >> index) & 1 for index in range(3)}
    lines = ["* sampler time offset"] + prelude(list(cells) + KIT, folder)
    lines += QUALIFIER + [
        "vss vss 0 0",
        "",
        "* supplies ramp up, since the kit cells find no operating point at full supply",
        "vsupply vdd vss pwl(0 0 100p {vdd})",
        "",
        "* controls through their source impedance",
        f"vctrl_src vctrl_in vss {VCTRL}",
        f"rctrl vctrl_in vctrl {CONTROL:g}",
        "cctrl vctrl vss {2p*cfactor}",
        f"vsel_src sel_in vss pwl(0 0 100p {vdd})",
        f"rsel sel_in sel {CONTROL:g}",
        *[f"v{bit}_src {bit}_in vss pwl(0 0 100p {vdd * level})" for bit, level in codes.items()],
        *[f"r{bit} {bit}_in {bit} {CONTROL:g}" for bit in codes],
        "",
        "* reference through its source impedance",
        f"vref ref_src vss pulse(0 {vdd} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "rref ref_src ref_in 200",
        "cw_ref_in ref_in vss {cwire}",
        "xbuffer ref_in ref ref_clk vdd vss ref_buffer",
        "",
        "* feedback from two delay cells and the tap buffer of the ring",
        f"vfb fb_src vss pwl({fb_source(dt, vdd, center, first)})",
        "rfb fb_src fb_in 200",
        "cw_fb_in fb_in vss {cwire}",
        "xbias vctrl vb vdd vss ring_bias",
        "xleak vctrl vleak vdd vss buffer_bias",
        "xcell1 fb_in c1 vb vdd vss delay_cell",
        "xbank1 c1 b0 b1 b2 vdd vss cap_bank",
        "xtap1 c1 tap vleak vdd vss tap_buffer",
        "xcell2 c1 c2 vb vdd vss delay_cell",
        "xbank2 c2 b0 b1 b2 vdd vss cap_bank",
        "xtap2 c2 fb vleak vdd vss tap_buffer",
        "ctap tap vss 0.6f",
        "",
        "* loads as in the core",
        "xmux ref fb sel mux_out vdd vss edge_mux",
        "xmux_load mux_out mux_c1 vb vdd vss delay_cell",
        "xref_gate ref sel ref_gate_y vdd vss qualifier_load",
        "xfb_gate fb sel fb_gate_y vdd vss qualifier_load",
        "xlogic vss vdd ref_clk vss logic_qn DFFHQNx1_ASAP7_75t_R",
        "xsampler ref fb early vdd vss sampler",
        "",
        f".tran {MAX_STEP:.3g} {cycle_start(4, first) + PERIOD / 2 + 0.2e-9:.4e} 0 {MAX_STEP:.3g}",
        ".option klu method=trap abstol=1e-10 vntol=1e-5",
    ]
    for cycle in TESTED:
        edge = cycle_start(cycle, first) - 0.2e-9
        read = cycle_start(cycle, first) + PERIOD / 2 - 0.1e-9
        lines += [
            f".meas tran early{cycle} find v(early) at={read:.6e}",
            f".meas tran tref{cycle} when v(ref)={half} rise=1 td={edge:.6e}",
            f".meas tran tfb{cycle} when v(fb)={half} rise=1 td={edge:.6e}",
        ]
    edge = cycle_start(2, first) - 0.2e-9
    lines += [
        f".meas tran ref_slew trig v(ref) val={0.2 * vdd:.4f} td={edge:.6e} rise=1 "
        f"targ v(ref) val={0.8 * vdd:.4f} td={edge:.6e} rise=1",
        f".meas tran fb_slew trig v(fb) val={0.2 * vdd:.4f} td={edge:.6e} rise=1 "
        f"targ v(fb) val={0.8 * vdd:.4f} td={edge:.6e} rise=1",
        f".meas tran ref_delay trig v(ref_in) val={half:.4f} td={edge:.6e} rise=1 "
        f"targ v(ref) val={half:.4f} td={edge:.6e} rise=1",
        f".meas tran early_set find v(early) at={cycle_start(2, first) - 0.1e-9:.6e}",
        f".meas tran early_clear find v(early) at={cycle_start(4, first) - 0.1e-9:.6e}",
    ]
    if timing:
        # cycle 0 clears early, so cycle 1 is sure to set it
        setting = cycle_start(1, first) - 0.2e-9
        lines += [f".meas tran early_delay trig v(ref) val={half:.4f} td={setting:.6e} rise=1 "
                  f"targ v(early) val={half:.4f} td={setting:.6e} rise=1"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def decide(dt, center, folder, name, timing=False):
    vdd = corner()["vdd"]
    result = run(deck(dt, center, folder, timing), folder, name)
    if result["early_set"] < 0.8 * vdd or result["early_clear"] > 0.2 * vdd:
        raise SimulationError(f"{name}: the latch did not follow the preset cycles")
    # early counts only when it holds from either previous state
    votes = [result[f"early{cycle}"] > vdd / 2 for cycle in TESTED]
    skew = sum(result[f"tfb{cycle}"] - result[f"tref{cycle}"] for cycle in TESTED) / 2
    return all(votes), skew, result


def measure(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # align the two edges at the sampler pins
    _, skew, first = decide(0.0, 0.0, folder, "sampler_align", timing=True)
    center = -skew

    # the ref edge kicks vb through the mux load and shortens the fb delay when it lands inside
    # the fb edge, as in the aligning run at ss, -40 c (6.7 ps at 0.665 v), so the first
    # halving's run is repeated at a moved center until its skew is within the resolution
    early, skew, _ = decide(0.0, center, folder, "sampler_step0")
    for attempt in range(1, REALIGNS + 1):
        if abs(skew) <= RESOLUTION:
            break
        center -= skew
        early, skew, _ = decide(0.0, center, folder, f"sampler_realign{attempt}")

    low, high = -WINDOW, WINDOW
    skew_low = skew_high = None
    for step in range(STEPS):
        middle = (low + high) / 2
        if step:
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
    global PERIOD
    parser = argparse.ArgumentParser(prog="python3 -m benches.sampler_bench")
    parser.add_argument("--period-ns", type=float, help=f"cycle period in place of {PERIOD * 1e9:g} ns")
    arguments = parser.parse_args()
    if arguments.period_ns:
        PERIOD = arguments.period_ns * 1e-9
    folder = run_folder("sampler")
    return bench_main(measure, folder, "sampler bench")


if __name__ == "__main__":
    sys.exit(main())

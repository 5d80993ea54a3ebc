"""Detector testbench: the PFD and its neighbours as the core places them, with the ring's edges from sources."""
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import bias, clock, ledger  # noqa: E402
from analysis.spice import (ROOT, SimulationError, corner, prelude, read_table, run, run_dir,  # noqa: E402
                            run_folder, signoff_mode)

DECK = ROOT / "benches" / "detector.sp"
KIT = ["DFFASRHQNx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
DRIVER = "INVx2_ASAP7_75t_R"
RECORDED = ["ref", "fb", "ref_q", "fb_q", "ref_clk", "up", "upb", "dn", "dnb", "charge_current", "sel",
            "qn_up", "qn_dn", "resetn", "both_d", "pfd_reset"]
COLUMNS = ["comparison", "lead_ps", "up_rise_ps", "up_fall_ps", "dn_rise_ps", "dn_fall_ps", "net_width_ps",
           "charge_aC", "current_before_nA", "ref_q_delay_ps", "fb_q_delay_ps"]

N = 20
TREF = 4e-9
REF_EDGE = 30e-12
MAX_STEP = 2e-12
RELEASE = 0.5e-9
LAUNCH = 1.0e-9
# the closed-loop decks let the pump act a quarter period after the launch edge
PUMP_ON = 0.25 * TREF
CONTROL_EDGE = 20e-12
CONTROL_RESISTANCE = 1e3
# the counter's qualifiers: ref and fb to ref_q and fb_q, and ref_q's high time (ss, lock)
QUALIFIER_DELAY = 21e-12
WINDOW_HIGH = 164e-12

# Each comparison's charge runs from just before ref to just before the next, so it holds
# the clear 2 ns after ref and the pump's settling. The current just before ref is the
# previous comparison's tail.
CHARGE_SPAN = (-0.2e-9, 3.8e-9)
BEFORE_SPAN = (-0.2e-9, -0.05e-9)
# a flop that missed its clock holds its output until the clear
CLEAR_SPAN = 2.5e-9
SPREAD_LEADS = 20.5e-12
# net widths (ps) on each side of zero that the charge's step where UP and DN swap order is
# read from
ZERO_SPAN = 1.6
STOP_MARGIN = 20e-12

# Calibration, trim and range of the model at each corner, and vctrl near the ring's 5 GHz on
# that band in the core.
OPERATING = {"tt": dict(trim=30, icp_range=1, vctrl=0.40),
             "ss": dict(trim=27, icp_range=2, vctrl=0.31),
             "ff": dict(trim=31, icp_range=0, vctrl=0.35)}

# The ring as the core loads it near 5 GHz (counter bench deck, 1 ps step), in ps: the
# reference buffer from the middle of the ref_in ramp, ref and fb to mux_out, fb's high time,
# fb's fall to mux_out's, mux_out to c1 both ways, and the 20 to 80 % edges of fb, mux_out
# and c1. The tt figures come from a ring at 4.55 GHz, and c1's fall after mux_out at tt and
# ff and ref to mux_out at tt are estimates; they set only the counter's timing.
RING = {
    "tt": dict(buffer=24.2, ref_mux=13.0, fb_mux=13.2, fb_high=81.1, fall_mux=20.1, c1_fall=9.0, c1_rise=73.2,
               fb_rise=8.2, fb_fall=17.3, mux_rise=4.2, mux_fall=5.3, c1_rise_edge=90.0, c1_fall_edge=11.7),
    "ss": dict(buffer=30.8, ref_mux=16.6, fb_mux=18.3, fb_high=77.6, fall_mux=25.1, c1_fall=11.0, c1_rise=51.6,
               fb_rise=11.6, fb_fall=17.0, mux_rise=6.2, mux_fall=7.6, c1_rise_edge=71.0, c1_fall_edge=14.8),
    "ff": dict(buffer=20.2, ref_mux=9.4, fb_mux=9.7, fb_high=72.3, fall_mux=16.1, c1_fall=7.0, c1_rise=75.5,
               fb_rise=6.0, fb_fall=15.2, mux_rise=3.1, mux_fall=4.1, c1_rise_edge=88.0, c1_fall_edge=8.8),
}
# Each ring node is a linear ramp through this resistance; the ramp is shortened so the
# node's 20 to 80 % time is the ring's.
SOURCE_RESISTANCE = 1e3
# fb's edge is moved by this much so that the scheduled lead lands at ref_q and fb_q: the
# settled lead read at ref_q and fb_q less the scheduled one, with the qualifiers before
# they held their outputs (tt, ss, ff)
LEAD_OFFSET = {"tt": 1.545e-12, "ss": 1.843e-12, "ff": 0.459e-12}
RAMP_SHARE = 0.6


def schedule(name):
    """Leads (s, fb_q later than ref_q positive), one a comparison."""
    if name == "signoff":
        # each lead once: the delays held to 0.02 ps over repeated comparisons at ss
        leads = [0.0, 0.0, -20.0, -20.0, -10.0, -6.8, -3.2, 0.0, 3.2, 6.8, 10.0, 20.0]
    elif name == "step":
        leads = [0.0] * 2 + [-20.2, 6.8, 3.1, 0.0]
    elif name == "history":
        leads = [-1.16] * 16 + [-21.0] + [0.8] * 32
    elif name == "zero":
        # leads on each side of the one where UP and DN rise together, for the charge's step
        # where they swap order; the PFD's own offset puts that lead near +0.7 ps at ff
        leads = [0.0] * 2 + [-2.0, -1.0, -0.5, 0.0, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0]
    elif name == "sweep":
        up = [round(-3.0 + 0.25 * index, 2) for index in range(25)]
        leads = [0.0] * 3 + up + up[-2::-1]
    else:
        raise ValueError(f"no schedule named {name}")
    return [lead * 1e-12 for lead in leads]


SCHEDULES = ("signoff", "step", "history", "zero", "sweep")

# Each variant puts an input load, or a driver with no memory of its own, in place of one
# neighbour of the PFD.
VARIANTS = {
    "sampler": [("xsampler ref fb early vdd vss sampler", "xsampler ref fb early vdd vss sampler_load")],
    "check": [("xcheck up upb dn dnb phase_err vdd vss phase_check",
               "xcheck up upb dn dnb phase_err vdd vss phase_check_load")],
    "window": [("xwindow vctrl vc_high vc_low vdd vss window_comparator",
                "xwindow vctrl vc_high vc_low vdd vss window_comparator_load")],
    "timer": [("xtimer ref_clk ref_quiet vdd vss ref_timer", "xtimer ref_clk ref_quiet vdd vss ref_timer_load")],
    "qualifiers": [("xcount mux_out c1 ref fb n0 n1 n2 hold inj_en sel ref_q fb_q ring_div vdd vss select_counter",
                    "xcount mux_out c1 ref fb n0 n1 n2 hold inj_en sel ref_q_open fb_q_open ring_div vdd vss "
                    "select_counter\ncw_ref_q_open ref_q_open vss 0.5f\ncw_fb_q_open fb_q_open vss 0.5f")],
    "clock": [("xrefbuf ref_in ref ref_clk vdd vss ref_buffer",
               "xrefbuf ref_in ref ref_clk_open vdd vss ref_buffer\ncw_ref_clk_open ref_clk_open vss 0.6f")],
    "reset": [],
}


# stimulus

def ring_times(leads, ring, own_fall=False):
    """ref at the core and the ring's edges for the given leads, in s.

    Comparison j's fb edge is the ring's own Nth edge at ref + lead; the mux passes ref in its
    place, and the ring's next N - 1 edges share the span to the next comparison. fb then falls
    as the injected edge reaches it, so a late fb is high for less time, as in the ring; with
    own_fall it falls a fixed time after its own rise instead.
    """
    ps = 1e-12
    refs = [LAUNCH + ring["buffer"] * ps + index * TREF for index in range(len(leads) + 1)]
    fb_rises, fb_falls, mux_rises, mux_falls, c1_rises, c1_falls = [], [], [], [], [], []
    nexts = list(leads) + [0.0]
    for index, ref in enumerate(refs):
        injected_fall = ref + (ring["ref_mux"] - ring["fb_mux"] + ring["fb_high"]) * ps
        if index:
            fb_rises.append(ref + leads[index - 1] + ring["offset"])
        if index and own_fall:
            fb_falls.append(ref + leads[index - 1] + ring["offset"] + ring["fb_high"] * ps)
        else:
            fb_falls.append(injected_fall)
        mux_rises.append(ref + ring["ref_mux"] * ps)
        period = (TREF + nexts[index] + ring["offset"]) / N
        for count in range(1, N):
            rise = ref + count * period
            fb_rises.append(rise)
            mux_rises.append(rise + ring["fb_mux"] * ps)
            fb_falls.append(rise + ring["fb_high"] * ps)
    fb_rises.append(refs[-1] + TREF + nexts[-1] + ring["offset"])
    mux_falls = [fall + ring["fall_mux"] * ps for fall in fb_falls]
    c1_falls = [rise + ring["c1_fall"] * ps for rise in mux_rises]
    c1_rises = [fall + ring["c1_rise"] * ps for fall in mux_falls]
    return refs, {"fb": (sorted(fb_rises), sorted(fb_falls)), "mux_out": (mux_rises, mux_falls),
                  "c1": (c1_rises, c1_falls)}


def edge_source(net, rises, falls, rise_edge, fall_edge, high_first):
    """A ring node from a PWL with linear ramps through SOURCE_RESISTANCE.

    rise_edge and fall_edge are the node's 20 to 80 % times; each ramp is centred on its edge.
    """
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    times = [0.0] + [time for time, _ in edges] + [float("inf")]
    level = 1 if high_first else 0
    points = [(0.0, level)]
    for index, (time, new) in enumerate(edges, 1):
        if new == level:
            raise ValueError(f"{net} changes to {new} twice in a row at {time:.6g} s")
        # c1's slow rise takes most of its high time, so a ramp stops short of its neighbours
        gap = min(time - times[index - 1], times[index + 1] - time)
        ramp = min((rise_edge if new else fall_edge) / RAMP_SHARE, 0.9 * gap)
        if time - ramp / 2 <= points[-1][0]:
            raise ValueError(f"{net}'s edges at {time:.6g} s overlap")
        points += [(time - ramp / 2, level), (time + ramp / 2, new)]
        level = new
    text = " ".join(f"{time:.7g} {'{vdd}' if value else '0'}" for time, value in points)
    return [f"vs_{net} {net}_src 0 pwl({text})", f"rs_{net} {net}_src {net} {SOURCE_RESISTANCE:g}"]


def control_source(net, steps, resistance=CONTROL_RESISTANCE):
    """A logic output with 20 ps edges: steps are (time, level), the first at 0."""
    points = ["0", "{vdd}" if steps[0][1] else "0"]
    for time, level in steps[1:]:
        points += [f"{time - CONTROL_EDGE:.6g}", "0" if level else "{vdd}", f"{time:.6g}", "{vdd}" if level else "0"]
    return [f"vs_{net} {net}_src 0 pwl({' '.join(points)})", f"rs_{net} {net}_src {net} {resistance:g}"]


def kit_edges(net, rises, highs):
    """net through two kit inverters, rising CONTROL_EDGE after each time and high for highs."""
    points = ["0", "0"]
    for time, high in zip(rises, highs):
        points += [f"{time:.7g}", "0", f"{time + CONTROL_EDGE:.7g}", "{vdd}",
                   f"{time + high:.7g}", "{vdd}", f"{time + high + CONTROL_EDGE:.7g}", "0"]
    return [f"vs_{net} {net}_src 0 pwl({' '.join(points)})",
            f"x{net}_a vss vdd {net}_src {net}_n {DRIVER}",
            f"x{net}_b vss vdd {net}_n {net} {DRIVER}",
            f"cw_{net}_n {net}_n vss {{cwire}}"]


def stimulus(leads, ring, without=(), own_fall=False):
    refs, nodes = ring_times(leads, ring, own_fall)
    ps = 1e-12
    # the buffer's delay runs from the middle of the ref_in ramp
    starts = [ref - ring["buffer"] * ps for ref in refs]
    points = ["0", "0"]
    for start in starts:
        points += [f"{start - REF_EDGE / 2:.7g}", "0", f"{start + REF_EDGE / 2:.7g}", "{vdd}",
                   f"{start - REF_EDGE / 2 + TREF / 2:.7g}", "{vdd}", f"{start + REF_EDGE / 2 + TREF / 2:.7g}", "0"]
    lines = [f"vref ref_src 0 pwl({' '.join(points)})", "rref ref_src ref_in 200"]

    # held ring: mux_out low, c1 high and fb high until the launch edge
    lines += edge_source("fb", *nodes["fb"], ring["fb_rise"] * ps, ring["fb_fall"] * ps, True)
    lines += edge_source("mux_out", *nodes["mux_out"], ring["mux_rise"] * ps, ring["mux_fall"] * ps, False)
    lines += edge_source("c1", *nodes["c1"], ring["c1_rise_edge"] * ps, ring["c1_fall_edge"] * ps, True)

    lines += control_source("hold", [(0.0, 1), (RELEASE, 0)])
    lines += control_source("pfd_reset", [(0.0, 1), (refs[0] + PUMP_ON, 0)],
                            1.0 if "reset" in without else CONTROL_RESISTANCE)

    # a variant's ideal drivers, timed as the core's blocks time them
    if "qualifiers" in without:
        # ref_q stays high until the window closes, fb_q until fb falls
        qualified = QUALIFIER_DELAY - CONTROL_EDGE
        fb_rises, fb_falls = nodes["fb"]
        own = [ref + lead + ring["offset"] for ref, lead in zip(refs[1:], leads)]
        widths = [min(fall for fall in fb_falls if fall > rise) - rise for rise in own]
        lines += kit_edges("ref_q", [ref + qualified for ref in refs[1:]], [WINDOW_HIGH] * len(leads))
        lines += kit_edges("fb_q", [rise + qualified for rise in own], widths)
    if "clock" in without:
        lines += kit_edges("ref_clk", [ref - CONTROL_EDGE for ref in refs], [TREF / 2] * len(refs))
    return refs, lines


def fine_windows(refs, window):
    """A source whose PWL corners every spacing from ref + start to ref + stop of each
    comparison are ngspice breakpoints, which shorten the time step there alone; window is
    (start, stop, spacing) in s."""
    start, stop, spacing = window
    count = int(round((stop - start) / spacing))
    points = ["0", "0"]
    for ref in refs:
        points += [f"{ref + start + index * spacing:.9g} 0" for index in range(count + 1)]
    return [f"vfine fine 0 pwl({' '.join(points)})"]


def deck(folder, name, leads, values, without=(), own_fall=False, max_step=MAX_STEP, options=(), fine=None):
    """The bench deck under its title, after the models, with its parameters and stimulus."""
    unknown = set(without) - set(VARIANTS)
    if unknown:
        raise ValueError(f"no variant named {', '.join(sorted(unknown))}")
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    ring = RING[values["name"]] | {"offset": LEAD_OFFSET[values["name"]]}
    refs, lines = stimulus(leads, ring, without, own_fall)
    if fine:
        lines += fine_windows(refs, fine)
    source = Path(folder) / f"{name}_stimulus.sp"
    source.write_text("\n".join(lines) + "\n")

    def include(match):
        if match[1] == "stimulus.sp":
            return f'.include "{source.resolve()}"'
        return "" if signoff_mode() else f'.include "{(DECK.parent / match[1]).resolve()}"'

    body = re.sub(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$', include, body)
    for variant in without:
        for old, new in VARIANTS[variant]:
            if body.count(old + "\n") != 1:
                raise ValueError(f"the deck does not hold the line '{old}' once")
            body = body.replace(old + "\n", new + "\n")
    if options:
        # simulator settings added to the deck's own, such as the trapezoidal rule's damping
        # (xmu, 0.5 undamped) or its error bound (trtol, 7)
        if body.count(".option method=trap ") != 1:
            raise ValueError("the deck does not hold its .option line once")
        # a method replaces the deck's own, since ngspice keeps the first it reads on a line
        method = [option for option in options if option.startswith("method=")]
        rest = [option for option in options if not option.startswith("method=")]
        body = body.replace(".option method=trap ", f".option {(method or ['method=trap'])[-1]} {' '.join(rest)} ".replace("  ", " "))
    operating = OPERATING[values["name"]]
    parameters = {f"trim{bit}": operating["trim"] >> bit & 1 for bit in range(6)}
    parameters |= {"range0": operating["icp_range"] & 1, "range1": operating["icp_range"] >> 1 & 1,
                   "vctrl": operating["vctrl"], "max_step": max_step, "stop": refs[-1] + CHARGE_SPAN[1] + STOP_MARGIN}
    start = values["bias"] if "bias" in values else bias.start(folder)
    parameters |= {f"bias_{node}": start[node] for node in bias.SLOW_NODES}
    header = [title] + prelude(KIT, folder) + [f".param {key}={value:.6g}" for key, value in parameters.items()]
    return refs, "\n".join(header) + "\n" + body


# measurements

def one_crossing(table, name, level, kind, start, stop, optional=False):
    """The one crossing in start to stop; with optional, None where there is none."""
    found = [moment for moment in clock.crossings(table["time"], table[name], level, kind) if start <= moment <= stop]
    if optional and not found:
        return None
    if len(found) != 1:
        raise SimulationError(f"{name}: {len(found)} {kind} crossings from {start * 1e9:.4f} to {stop * 1e9:.4f} ns, not one")
    return found[0]


def pulse_edges(table, name, half, start):
    """Rise and fall of a PFD output after its clock at start; (nan, nan) where the flop missed it."""
    rise = one_crossing(table, name, half, "rise", start, start + 400e-12, optional=True)
    if rise is None:
        return float("nan"), float("nan")
    return rise, one_crossing(table, name, half, "fall", rise, start + CLEAR_SPAN)


def integral(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if start < time[0] or stop > time[-1]:
        raise SimulationError(f"the run does not cover {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def comparisons(table, refs, leads, vdd):
    """One row a comparison: lead, the PFD's edges from ref_q and fb_q, net width and charge."""
    half = vdd / 2
    rows = []
    for index, (ref, lead) in enumerate(zip(refs[1:], leads), 1):
        ref_q = one_crossing(table, "ref_q", half, "rise", ref - 50e-12, ref + 150e-12)
        fb_q = one_crossing(table, "fb_q", half, "rise", ref + lead - 50e-12, ref + lead + 150e-12)
        ref_at = one_crossing(table, "ref", half, "rise", ref - 50e-12, ref + 50e-12)
        fb_at = one_crossing(table, "fb", half, "rise", ref + lead - 50e-12, ref + lead + 50e-12)
        up_rise, up_fall = pulse_edges(table, "up", half, ref_q)
        dn_rise, dn_fall = pulse_edges(table, "dn", half, fb_q)
        if np.isnan(up_rise) and np.isnan(dn_rise):
            raise SimulationError(f"neither UP nor DN rose in comparison {index}")
        widths = [0.0 if np.isnan(rise) else fall - rise for rise, fall in ((up_rise, up_fall), (dn_rise, dn_fall))]
        charge = integral(table["time"], table["charge_current"], ref + CHARGE_SPAN[0], ref + CHARGE_SPAN[1])
        before = integral(table["time"], table["charge_current"], ref + BEFORE_SPAN[0], ref + BEFORE_SPAN[1])
        before /= BEFORE_SPAN[1] - BEFORE_SPAN[0]
        rows.append({"comparison": index, "lead_ps": (fb_q - ref_q) * 1e12,
                     "up_rise_ps": (up_rise - ref_q) * 1e12, "up_fall_ps": (up_fall - ref_q) * 1e12,
                     "dn_rise_ps": (dn_rise - fb_q) * 1e12, "dn_fall_ps": (dn_fall - fb_q) * 1e12,
                     "net_width_ps": (widths[0] - widths[1]) * 1e12,
                     "charge_aC": charge * 1e18, "current_before_nA": before * 1e9,
                     "ref_q_delay_ps": (ref_q - ref_at) * 1e12, "fb_q_delay_ps": (fb_q - fb_at) * 1e12})
    return rows


def summary(rows, skip=1):
    """Spread of the PFD's rise delays over leads within 20 ps, and the charge's slope on each side.

    The first skip comparisons after the PFD's release are left out.
    """
    within = [row for row in rows[skip:] if abs(row["lead_ps"]) <= SPREAD_LEADS * 1e12]
    kept = [row for row in within if np.isfinite(row["up_rise_ps"]) and np.isfinite(row["dn_rise_ps"])]
    if len(kept) < 2:
        raise SimulationError(f"{len(kept)} comparisons within {SPREAD_LEADS * 1e12:.1f} ps of lead, not enough for a spread")
    # a missed capture leaves its output high until the clear, which no spread shows
    figures = {"missed_captures": len(within) - len(kept)}
    for edge in ("up_rise_ps", "dn_rise_ps"):
        values = [row[edge] for row in kept]
        figures[edge.replace("_ps", "_spread_ps")] = max(values) - min(values)
    for side, sign in (("up", 1), ("dn", -1)):
        points = [(row["lead_ps"], row["charge_aC"]) for row in kept if sign * row["lead_ps"] >= 1.0]
        if len(points) >= 2 and max(lead for lead, _ in points) - min(lead for lead, _ in points) >= 2.0:
            slope = np.polyfit(*zip(*points), 1)[0]
            figures[f"charge_gain_{side}_aC_per_ps"] = float(slope)
    # the charge's step where UP and DN swap order, at zero net width (UP's width less DN's,
    # both ended by the one reset): a line through the net widths of 0.1 to ZERO_SPAN ps on
    # each side (a width nearer zero has no clear order), each taken at zero, UP first less
    # DN first
    sides = []
    for sign in (1, -1):
        points = [(row["net_width_ps"], row["charge_aC"]) for row in kept
                  if "net_width_ps" in row and 0.1 <= sign * row["net_width_ps"] <= ZERO_SPAN]
        if len(points) >= 3:
            sides.append(float(np.polyval(np.polyfit(*zip(*points), 1), 0.0)))
    if len(sides) == 2:
        figures["swap_step_aC"] = sides[0] - sides[1]
    return figures


def read(folder, name):
    return read_table(run_dir(folder, name) / "detector.txt", RECORDED)


def simulate(folder, name, leads, without=(), own_fall=False, max_step=MAX_STEP, options=(), fine=None):
    values = corner()
    refs, text = deck(folder, name, leads, values, without, own_fall, max_step, options, fine)
    run(text, folder, name)
    rows = comparisons(read(folder, name), refs, leads, values["vdd"])
    return rows, sum(ledger.run_cpu(run_dir(folder, name)).values())


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value) for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schedule", choices=SCHEDULES, default="signoff")
    parser.add_argument("--without", action="append", default=[], choices=sorted(VARIANTS),
                        help="replace this neighbour of the PFD by its input load (repeatable)")
    parser.add_argument("--own-fall", action="store_true", help="fb falls a fixed time after its own rise")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, metavar="PS",
                        help=f"the transient's largest time step (default {MAX_STEP * 1e12:g} ps, as deck L)")
    parser.add_argument("--option", action="append", default=[], metavar="NAME=VALUE",
                        help="a simulator setting added to the deck's .option line, such as xmu=0.4, trtol=1 or method=gear (repeatable)")
    parser.add_argument("--fine", metavar="START,STOP,SPACING",
                        help="breakpoints every SPACING ps from START to STOP ps after each ref, which shorten the step there alone")
    arguments = parser.parse_args(argv)
    fine = None
    if arguments.fine:
        try:
            start, stop, spacing = (float(part) for part in arguments.fine.split(","))
        except ValueError:
            parser.error(f"--fine {arguments.fine!r} is not START,STOP,SPACING")
        if not (0 <= start < stop and 0 < spacing <= stop - start):
            parser.error("--fine needs 0 <= START < STOP and 0 < SPACING <= STOP - START")
        fine = (start * 1e-12, stop * 1e-12, spacing * 1e-12)
    if not 0 < arguments.max_step <= 10:
        parser.error("--max-step must lie above 0 and at most 10 ps")
    for option in arguments.option:
        if not re.fullmatch(r"[a-z]+=[0-9a-z.eE+-]+", option):
            parser.error(f"--option {option!r} is not NAME=VALUE")
    folder = run_folder("detector")
    step = [] if arguments.max_step == MAX_STEP * 1e12 else [f"step{arguments.max_step:g}ps".replace(".", "p")]
    step += [option.replace("=", "").replace(".", "p") for option in arguments.option]
    step += ["fine" + arguments.fine.replace(",", "_").replace(".", "p")] if arguments.fine else []
    name = "_".join(["detector", arguments.schedule] + sorted(arguments.without) + (["own"] if arguments.own_fall else []) + step)
    try:
        rows, cpu = simulate(folder, name, schedule(arguments.schedule), arguments.without, arguments.own_fall,
                             arguments.max_step * 1e-12, arguments.option, fine)
        figures = summary(rows)
    except (SimulationError, ValueError) as error:
        print(f"detector failed: {error}", file=sys.stderr)
        return 1
    write_rows(folder / f"{name}.csv", rows)
    print(" ".join(f"{column:>14}" for column in COLUMNS))
    for row in rows:
        print(" ".join(f"{row[column]:>14d}" if column == "comparison" else f"{row[column]:>14.3f}" for column in COLUMNS))
    figures["cpu_minutes"] = cpu / 60
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"rows in {folder / (name + '.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

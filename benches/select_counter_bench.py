"""Select counter testbench: the counter behind the product ring, edge mux and reference buffer."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import clock, fit  # noqa: E402
from analysis.spice import (ROOT, SimulationError, bench_main, corner, prelude, read_table, run,  # noqa: E402
                            run_dir, run_folder)

BLOCKS = ["select_counter", "counter_stage", "ref_buffer", "edge_mux", "delay_cell", "cap_bank", "ring_bias",
          "buffer_bias", "tap_buffer", "divider", "output_buffer"]
KIT = ["DFFASRHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
LEVELS = ["spice/ring.sp"]
SIGNALS = ["ref", "clk", "c1", "fb", "sel", "ref_q", "fb_q", "ring_div", "qual_en"]
NODES = {"qual_en": "xdut.qual_en"}

RAMP = 0.1e-9
RELEASE = 0.2e-9
LAUNCH = 0.3e-9
REF_EDGE = 30e-12
CONTROL_EDGE = 20e-12
# Short runs and the runs on the fastest ring use a 2 ps step. It moves the period by up to
# 0.4 ps at ff against 1 ps, so every run placed from the pattern run's periods keeps 1 ps.
MAX_STEP = 1e-12
COARSE_STEP = 2e-12
STALL = 4e-9

# the ring for the pattern and the slow and fast cases, and the fastest the counter must follow
NOMINAL_HZ = 5.0e9
FASTEST_HZ = 6.0e9

# a slow ring's own edge lands this far after ref, a fast one this far before; the loop
# never starts slow, and the static offset before trim is held within 6 ps
SLOW = 8e-12
# The qualifiers' skew depends on how far apart ref and the ring's own edge arrive: at ss it
# read 4.95 ps with the own edge 8 ps late and -0.5 to -1.0 ps within 1.3 ps. The model takes
# it from the cycles that land within NEAR_LOCK of ref. These cycles run ahead of the slow
# one, since a slow cycle's early injected edge shortens the next cycle by up to 9 ps.
NEAR_OFFSETS = (3e-12, 1e-12)
NEAR_LOCK = 3e-12
FAST = 20e-12

# free-running runs: launch, settle, then measure over whole periods
SETTLE_PERIODS = 3
MEASURE_PERIODS = 4
SHORT_RUN = 1.2e-9
PATTERN_CYCLES = 2
# enough free-running periods for the launch period of the N = 14 case, with a spare
LAUNCH_PERIODS = 17
# ref keeps toggling in the pattern run, on a period that no count cycle divides
PATTERN_REF_PERIOD = 3.1e-9


@dataclass
class Case:
    name: str
    n: int
    band: int
    vctrl: float
    ref_rises: list
    stop: float
    inject: bool = True
    max_step: float = MAX_STEP
    kit_loads: bool = False


def cells():
    return BLOCKS + KIT


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def reference_wave(rises, high, vdd):
    """PWL points of ref_in: rising at each time, falling high later, 30 ps edges."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd),
                   (rise + high - REF_EDGE / 2, vdd), (rise + high + REF_EDGE / 2, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def control(net, steps, vdd):
    """A control input with 20 ps edges through 1 kohm; steps are (time, level) with the level at 0 first."""
    points = [(0.0, vdd * steps[0][1])]
    for time, level in steps[1:]:
        points += [(time - CONTROL_EDGE, vdd * (1 - level)), (time, vdd * level)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return [f"Vs_{net} {net}_src 0 pwl({text})", f"Rs_{net} {net}_src {net} 1k"]


def deck(case, folder):
    vdd = corner()["vdd"]
    half_period = min(2e-9, 0.5 * min(np.diff(case.ref_rises), default=4e-9))
    lines = [f"* select counter {case.name}", *prelude(cells() if case.kit_loads else BLOCKS, folder)]
    lines += [f'.include "{ROOT / path}"' for path in LEVELS]
    lines += [".option method=trap",
              f"Vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
              "Vss vss 0 0",
              "",
              "* reference through the product buffer",
              f"Vref ref_src 0 pwl({reference_wave(case.ref_rises, half_period, vdd)})",
              "Rref ref_src ref_in 200",
              "xrefbuf ref_in ref ref_clk vdd vss ref_buffer",
              "Cref_clk ref_clk vss 0.6f",
              "",
              "* control voltage through the filter's source resistance",
              f"Vset vset 0 {case.vctrl:.5f}",
              "Rset vset vctrl 10k",
              "Cfilter vctrl vss {2p*cfactor}",
              f".ic v(vctrl)={case.vctrl:.5f}",
              "",
              "* codes and controls"]
    codes = dict(zip(["b0", "b1", "b2"], bits(case.band, 3)))
    codes |= dict(zip(["n0", "n1", "n2"], bits((case.n - 12) // 2, 3)))
    for net, level in codes.items():
        lines += [f"Vs_{net} {net}_src 0 {vdd * level:g}", f"Rs_{net} {net}_src {net} 1k"]
    lines += control("hold", [(0, 1), (RELEASE, 0)], vdd)
    lines += control("inj_en", [(0, int(case.inject))], vdd)
    lines += ["",
              "xring ref sel vctrl b0 b1 b2 clk c1 fb tap vdd vss ring",
              "xdut clk c1 ref fb n0 n1 n2 hold inj_en sel ref_q fb_q ring_div vdd vss select_counter",
              "",
              "* product loads on the ring: sampler input buffers, divider and output buffer",
              "Nsb1n fbb fb vss vss nmos_rvt l=21n nfin=2",
              "Nsb1p fbb fb vdd vdd pmos_rvt l=21n nfin=2",
              "Nsb2n fbi fbb vss vss nmos_rvt l=21n nfin=4",
              "Nsb2p fbi fbb vdd vdd pmos_rvt l=21n nfin=4",
              "Cw_fbb fbb vss {cwire}",
              "Cw_fbi fbi vss {cwire}",
              "xdiv tap div_q div_qb vdd vss divider",
              "xout div_q clk_out vdd vss output_buffer",
              "Cclk_out clk_out vss 50f"]
    if case.kit_loads:
        lines += ["",
                  "* pfd flip-flops on the qualifiers, one flip-flop clock on ring_div",
                  "xpfd_ref vss vdd ref_q vdd vdd vdd ref_qn DFFASRHQNx1_ASAP7_75t_R",
                  "xpfd_fb vss vdd fb_q vdd vdd vdd fb_qn DFFASRHQNx1_ASAP7_75t_R",
                  "xdivflop vss vdd ring_div div_d div_d DFFHQNx1_ASAP7_75t_R"]
    else:
        # The kit flip-flops triple the cost of a run, so runs that read no qualifier timing
        # load each output with a copy of the flip-flop's clock input inverter and pin wire.
        lines += ["", "* copies of the flip-flop clock inputs"]
        for net in ("ref_q", "fb_q", "ring_div"):
            lines += [f"Npin_{net}_n {net}_pin {net} vss vss nmos_rvt l=21n nfin=2",
                      f"Npin_{net}_p {net}_pin {net} vdd vdd pmos_rvt l=21n nfin=2",
                      f"Cpin_{net} {net} vss 0.08f",
                      f"Cw_{net}_pin {net}_pin vss {{cwire}}"]

    # the dynamic stages have no operating point, so the supply ramps from zero with uic
    lines += [f".tran {case.max_step:.3e} {case.stop:.6e} 0 {case.max_step:.3e} uic",
              ".control", "run",
              f"wrdata {case.name}.txt " + " ".join(f"v({NODES.get(signal, signal)})" for signal in SIGNALS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(case, folder):
    run(deck(case, folder), folder, case.name)
    return read_table(run_dir(folder, case.name) / f"{case.name}.txt", SIGNALS)


def edges(table, vdd):
    """Rising and falling mid-supply crossings of every recorded signal."""
    half = vdd / 2
    found = {}
    for signal in SIGNALS:
        found[signal + "_up"] = clock.crossings(table["time"], table[signal], half, "rise")
        found[signal + "_down"] = clock.crossings(table["time"], table[signal], half, "fall")
    return found


def within(times, start, end):
    times = np.asarray(times, dtype=float)
    return times[(times >= start) & (times < end)]


def check_injection(found, n, launches, skew=True):
    """Per-cycle figures and errors of an injected run.

    found holds the edge lists of edges(); launches are the ref rising edges (at the mux)
    that must each be injected. Returns (errors, cycles) where each cycle is a dict of
    timing figures in seconds, for every cycle but the launch.
    """
    if n < 12 or n > 20 or n % 2:
        raise ValueError(f"N = {n} is not one of 12, 14, 16, 18, 20")
    clk = np.asarray(found["clk_up"], dtype=float)
    launches = np.asarray(launches, dtype=float)
    if launches.size < 2:
        raise ValueError("an injected run needs at least two reference edges")
    errors, cycles = 0, []
    half = 2 * (n // 4)

    injected = []
    for ref in launches:
        after = within(clk, ref, ref + 100e-12)
        injected.append(float(after[0]) if after.size else None)
    if any(edge is None for edge in injected):
        raise ValueError(f"the reference edge at {launches[injected.index(None)]:.6g} s was not injected")

    for k in range(len(launches) - 1):
        ring = within(clk, injected[k], injected[k + 1])
        period = float(np.mean(np.diff(ring))) if ring.size > 2 else float("nan")
        if ring.size != n:
            errors += 1
            continue

        # ring_div toggles after count 0 and after count 2 floor(N/4), each within two periods
        span = injected[k + 1] + 2 * period
        toggles = np.sort(np.concatenate([within(found["ring_div_up"], ring[0], span),
                                          within(found["ring_div_down"], ring[0], span)]))
        counts = np.searchsorted(np.concatenate([ring, within(clk, injected[k + 1], span)]), toggles) - 1
        if toggles.size < 2 or counts[0] not in (0, 1) or counts[1] - counts[0] != half:
            errors += 1

        # sel rises once in the low phase after count N - 1, before the ring's own edge
        ref = launches[k + 1]
        rises = within(found["sel_up"], ring[-1], ref)
        if rises.size != 1 or within(found["sel_down"], ring[-1], ref).size:
            errors += 1
            continue
        # the ring's own Nth edge, the first fb rise after the last counted edge
        own = within(found["fb_up"], ring[-1] + period / 2, ref + period / 2)
        own = float(own[0]) if own.size else None
        if own is None or (own < ref and rises[0] > own):
            errors += 1
            continue

        # sel falls once, after ref and the ring's own edge, before fb falls
        falls = within(found["sel_down"], ref, ref + period)
        fb_fall = within(found["fb_down"], max(ref, own), ref + period)
        if falls.size != 1 or fb_fall.size == 0:
            errors += 1
            continue
        figures = {"period": period, "own_s": own - ref, "sel_delay": falls[0] - ref,
                   "margin_own": falls[0] - max(ref, own), "margin_fb": fb_fall[0] - falls[0]}

        # the qualifiers close once after the injected edge, before fb rises again
        closes = within(found["qual_en_down"], injected[k + 1], injected[k + 1] + 1.5 * period)
        again = within(found["fb_up"], max(ref, own) + period / 2, ref + 2 * period)
        if closes.size != 1 or again.size == 0 or closes[0] > again[0]:
            errors += 1
            continue
        figures |= {"window": closes[0] - injected[k + 1], "window_margin": again[0] - closes[0]}

        # one qualified edge of each, from their own edges
        window = (ring[-1], ref + period)
        ref_q = within(found["ref_q_up"], *window)
        fb_q = within(found["fb_q_up"], *window)
        if ref_q.size != 1 or fb_q.size != 1 or not 0 < ref_q[0] - ref < 100e-12 or not 0 < fb_q[0] - own < 100e-12:
            errors += 1
        elif skew:
            figures["skew"] = (ref_q[0] - ref) - (fb_q[0] - own)
        cycles.append(figures)
    return errors, cycles


def count_marks(clk_rises, ring_div_rises, n):
    """Count index (0 to N - 1) of every mux edge, from ring_div rising after count 0.

    Edges before the first ring_div rise have no index (None).
    """
    clk = np.asarray(clk_rises, dtype=float)
    marks = [None] * clk.size
    anchors = [int(np.searchsorted(clk, rise) - 1) for rise in ring_div_rises]
    anchors = [index for index in anchors if index >= 0]
    if not anchors:
        raise ValueError("ring_div never rises after a mux edge")
    for previous, anchor in zip(anchors, anchors[1:]):
        if anchor - previous != n:
            raise ValueError(f"ring_div rises {anchor - previous} mux edges apart, not {n}")
    for index in range(anchors[0], clk.size):
        marks[index] = (index - anchors[0]) % n
    return marks


def period_by_count(fb_rises, clk_rises, ring_div_rises, n, cycles, skip):
    """Periods (s) at fb, cycle by cycle, with the count of the mux edge each fb rise launches.

    The first skip periods are dropped while the ring settles, and the next n * cycles are
    returned as a list of (count, period).
    """
    fb = clock._edges("fb_rises", fb_rises, 3)
    clk = clock._edges("clk_rises", clk_rises, 3)
    marks = count_marks(clk, ring_div_rises, n)
    readings = []
    for first, second in zip(fb[:-1], fb[1:]):
        index = int(np.searchsorted(clk, first))
        if index >= clk.size or clk[index] - first > 0.5 * (second - first):
            raise ValueError(f"the fb rise at {first:.6g} s launches no mux edge")
        if marks[index] is not None:
            readings.append((marks[index], second - first))
    if len(readings) < skip + n * cycles:
        raise ValueError(f"fewer than {cycles} whole count cycles of fb periods after {skip} to settle")
    readings = readings[skip:skip + n * cycles]
    periods = [period for _, period in readings]
    median = float(np.median(periods))
    if any(abs(period - median) > 0.25 * median for period in periods):
        raise ValueError("an fb period is far from the others: a missing or extra edge")
    return readings


def detrend(readings):
    """Readings less their straight-line drift over the run, and that drift (s) end to end."""
    periods = np.array([period for _, period in readings])
    index = np.arange(periods.size)
    slope, offset = np.polyfit(index, periods, 1)
    level = float(np.mean(periods))
    kept = [(count, float(period - slope * i - offset + level)) for i, (count, period) in zip(index, readings)]
    return kept, float(slope * (periods.size - 1))


def pattern_pp(readings, n):
    """Peak-to-peak (s) over the count of the period averaged at each count."""
    table = {}
    for count, period in readings:
        table.setdefault(count, []).append(period)
    if sorted(table) != list(range(n)):
        raise ValueError("the readings do not cover every count")
    means = [float(np.mean(table[count])) for count in range(n)]
    return max(means) - min(means)


def pattern_repeat(readings, n):
    """Largest change (s) of one count's period from one count cycle to the next."""
    table = {}
    for count, period in readings:
        table.setdefault(count, []).append(period)
    return max(max(values) - min(values) for values in table.values())


def free_period(found, start, settle=SETTLE_PERIODS, periods=MEASURE_PERIODS):
    """Mean period (s) at fb after settle periods, over at most periods and at least two."""
    rises = within(found["fb_up"], start, float("inf"))[settle:settle + periods + 1]
    if rises.size < 3:
        raise SimulationError("the free-running ring gave too few fb edges")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def free_running(folder, name, n, band, vctrl, stop, max_step=COARSE_STEP):
    """Edges of a run with injection off, launched from hold by the first ref edge."""
    rises = list(np.arange(LAUNCH, stop, PATTERN_REF_PERIOD))
    case = Case(name, n, band, vctrl, rises, stop, inject=False, max_step=max_step)
    return edges(simulate(case, folder), corner()["vdd"])


def launch_period(found, n):
    """Mean period (s) of the first N mux edges after the launch from hold.

    A count cycle after injection starts from the same state as one after the launch, so
    N of these periods place the ring's own Nth edge where a reference edge should meet it.
    """
    clk = within(found["clk_up"], LAUNCH, float("inf"))
    if clk.size < n + 1:
        raise SimulationError(f"the free-running ring gave {clk.size} mux edges, {n + 1} are needed")
    return float((clk[n] - clk[0]) / n)


def window(vdd):
    return 0.15, vdd - 0.15


def pick(folder, target, table, tolerance):
    """Band, vctrl and free-running period near a target frequency, from short runs.

    table maps (band, vctrl) to the measured period and is shared between targets. The band
    nearest the target at mid-window is found by bisection, band 0 being the fastest, and its
    vctrl refined by a secant on log frequency. When the fastest band is slow even at the top
    of the window, that setting is returned.
    """
    bottom, top = window(corner()["vdd"])
    middle = round(0.5 * (bottom + top), 4)

    def period_at(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in table:
            found = free_running(folder, f"free_b{band}_{round(vctrl * 1e4)}", 20, band, key[1],
                                 LAUNCH + SHORT_RUN)
            # a band too slow to give three edges in the run only steers the search
            rises = within(found["fb_up"], LAUNCH, float("inf"))
            table[key] = free_period(found, LAUNCH, settle=1) if rises.size > 3 else SHORT_RUN
        return table[key]

    def error(band, vctrl):
        return math.log(target * period_at(band, vctrl))

    low, high = 0, 7
    while high - low > 1:
        band = (low + high) // 2
        if error(band, middle) > 0:
            high = band
        else:
            low = band
    band = min((low, high), key=lambda b: abs(error(b, middle)))
    if band == 0 and error(0, middle) > 0 and error(0, top) > 0:
        return 0, top, period_at(0, top)

    # secant on log frequency, inside the window
    if abs(error(band, middle)) < tolerance:
        return band, middle, period_at(band, middle)
    a, b = middle, round(middle + (0.05 if error(band, middle) > 0 else -0.05), 4)
    for _ in range(3):
        if abs(error(band, b)) < tolerance or error(band, b) == error(band, a):
            break
        step = error(band, b) * (b - a) / (error(band, b) - error(band, a))
        a, b = b, round(min(top, max(bottom, b - step)), 4)
    return band, b, period_at(band, b)


def launches_for(period, n, offsets, first=LAUNCH):
    """Reference rising edges: each cycle N ring periods long, less the offset (positive is a slow ring)."""
    rises = [first]
    for offset in offsets:
        rises.append(rises[-1] + n * period - offset)
    return rises


def reference_at_mux(found, rises_in):
    """ref rising edges at the mux for each ref_in edge."""
    ref = np.asarray(found["ref_up"], dtype=float)
    result = []
    for rise in rises_in:
        after = within(ref, rise, rise + 200e-12)
        if after.size == 0:
            raise SimulationError(f"ref did not rise after the ref_in edge at {rise:.6g} s")
        result.append(float(after[0]))
    return result


def injected_case(folder, name, n, band, vctrl, period, offsets, kit_loads=False, max_step=COARSE_STEP):
    rises = launches_for(period, n, offsets)
    case = Case(name, n, band, vctrl, rises, rises[-1] + 0.3e-9, max_step=max_step, kit_loads=kit_loads)
    found = edges(simulate(case, folder), corner()["vdd"])
    errors, cycles = check_injection(found, n, reference_at_mux(found, rises), skew=kit_loads)
    for figures in cycles:
        figures["case"] = name
    return errors, cycles


# injections for the ring's memory of the injected period, as offsets of launches_for: from a
# ring 20 ps fast (the loop's start) to one 6 ps slow, at N = 12 to keep the run short
MEMORY_N = 12
MEMORY_OFFSETS = (-20e-12, -8e-12, -3e-12, 3e-12, 6e-12)


def memory_case(folder, band, vctrl, period):
    """(d, m) for each injected edge: d the injected period less the cycle's free-running
    period, m the period after the injected edge less the same, both at the mux output."""
    rises = launches_for(period, MEMORY_N, MEMORY_OFFSETS)
    case = Case("n12_memory", MEMORY_N, band, vctrl, rises, rises[-1] + 0.5e-9)
    found = edges(simulate(case, folder), corner()["vdd"])
    return memory_pairs(found["clk_up"], reference_at_mux(found, rises), MEMORY_N)


def memory_pairs(clk_up, injected, n):
    """The memory case's (d, m) pairs from the mux output's rising edges and the reference
    edges at the mux, the first being the launch. Exactly n mux edges must separate
    neighbouring injected edges, or the periods would be read across a miscount."""
    clk = np.asarray(clk_up, dtype=float)
    indices = []
    for rise in injected:
        index = int(np.searchsorted(clk, rise - 5e-12))
        if index >= clk.size or clk[index] - rise > 60e-12:
            raise SimulationError(f"no injected mux edge follows the ref edge at {rise:.6g} s")
        indices.append(index)
    for before, after, rise in zip(indices, indices[1:], injected[1:]):
        if after - before != n:
            raise SimulationError(f"{after - before} mux edges, not {n}, before the injected edge at {rise:.6g} s")

    pairs = []
    for index in indices[1:]:
        if index + 3 > clk.size:
            raise SimulationError(f"the run stops within two periods of the injected edge at {clk[index]:.6g} s")
        periods = np.diff(clk[index - n + 1:index + 2])
        injected_period, after, free = periods[-2], periods[-1], float(np.mean(periods[2:-3]))
        pairs.append((injected_period - free, after - free))
    return pairs


def counter_devices(text=None):
    """Transistors in select_counter, counting those of its stage instances."""
    if text is None:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            text = Path(netlist).read_text()
        else:
            cells = ("select_counter", "counter_stage")
            text = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)
    bodies, inside = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
            bodies[inside] = []
        elif words[0].lower() == ".ends":
            inside = None
        elif inside:
            bodies[inside].append(words)

    def devices(cell, depth=0):
        if cell not in bodies or depth > 4:
            raise ValueError(f"no subcircuit {cell} in the netlist")
        total = 0
        for words in bodies[cell]:
            kind = words[0][0].lower()
            if kind in "nm":
                total += 1
            elif kind == "x":
                total += devices(words[-1].lower(), depth + 1)
        return total

    return devices("select_counter")


def summarise(cycles):
    """Worst sel timing over injected cycles, the qualifier skew near lock and its worst."""
    if not cycles:
        raise ValueError("no injected cycle gave timing figures")
    skews = [cycle["skew"] for cycle in cycles if "skew" in cycle]
    if not skews:
        raise ValueError("no qualified edge pair was found")
    near = [cycle["skew"] for cycle in cycles if "skew" in cycle and abs(cycle["own_s"]) <= NEAR_LOCK]
    if not near:
        raise ValueError(f"no qualified edge pair came within {NEAR_LOCK * 1e12:.0f} ps of its reference edge")
    return {"sel_delay_ps": min(c["sel_delay"] for c in cycles) * 1e12,
            "sel_margin_own_edge_ps": min(c["margin_own"] for c in cycles) * 1e12,
            "sel_margin_own_edge_frac": min(c["margin_own"] / c["period"] for c in cycles),
            "sel_margin_fb_fall_ps": min(c["margin_fb"] for c in cycles) * 1e12,
            "sel_margin_fb_fall_frac": min(c["margin_fb"] / c["period"] for c in cycles),
            "qualifier_skew_ps": float(np.mean(near)) * 1e12,
            "qualifier_skew_worst_ps": max(skews, key=abs) * 1e12,
            "qualifier_window_ps": min(c["window"] for c in cycles) * 1e12,
            "qualifier_window_frac": min(c["window"] / c["period"] for c in cycles),
            "qualifier_window_margin_ps": min(c["window_margin"] for c in cycles) * 1e12}


def measure(folder, full=True, workers=3):
    """The counter bench at the corner. Without full, only what the fit reads: the kit-loaded
    N = 14 case (sel delay, qualifier skew and window) and the memory case, placed from a
    free-running run that stops once their launch periods are read. The period pattern, the
    N = 20 case, the cases on the fastest ring and the stall run are left to the full bench.
    The runs placed from the free-running run go on up to workers at a time.
    """
    folder = Path(folder)
    table = {}

    # ring settings from short free-running runs
    band, vctrl, short_period = pick(folder, NOMINAL_HZ, table, 0.04)
    if full:
        fast_band, fast_vctrl, fast_period = pick(folder, FASTEST_HZ, table, 0.01)
        found = free_running(folder, "fastest", 20, fast_band, fast_vctrl, LAUNCH + 22 * fast_period)
        fastest = {n: launch_period(found, n) for n in (12, 20)}

    # period pattern over the count, injection off, ref on a period of its own; the same run
    # cut short gives the same launch periods, since the transient is the same up to its stop
    periods = SETTLE_PERIODS + 20 * PATTERN_CYCLES + 3 if full else LAUNCH_PERIODS
    found = free_running(folder, "pattern", 20, band, vctrl, LAUNCH + periods * short_period, max_step=MAX_STEP)
    nominal = {n: launch_period(found, n) for n in ((12, 14, 20) if full else (12, 14))}
    if full:
        launched = {key: within(found[key], LAUNCH, float("inf")) for key in ("fb_up", "clk_up", "ring_div_up")}
        readings = period_by_count(launched["fb_up"], launched["clk_up"], launched["ring_div_up"], 20, PATTERN_CYCLES,
                                   SETTLE_PERIODS)
        (folder / "pattern.csv").write_text("count,period_ps\n" + "".join(f"{c},{p * 1e12:.4f}\n" for c, p in readings))

    # injected cases and the memory case, side by side, the kit-loaded case first as the longest
    with ThreadPoolExecutor(max_workers=workers) as pool:
        skewed = pool.submit(injected_case, folder, "n14_nominal", 14, band, vctrl, nominal[14], [*NEAR_OFFSETS, SLOW],
                             kit_loads=True, max_step=MAX_STEP)
        jobs = [skewed]
        pairs = pool.submit(memory_case, folder, band, vctrl, nominal[12])
        if full:
            jobs += [pool.submit(injected_case, folder, "n20_nominal", 20, band, vctrl, nominal[20], [SLOW, -FAST],
                                 max_step=MAX_STEP),
                     pool.submit(injected_case, folder, "n12_fastest", 12, fast_band, fast_vctrl, fastest[12], [SLOW]),
                     pool.submit(injected_case, folder, "n20_fastest", 20, fast_band, fast_vctrl, fastest[20], [SLOW]),
                     pool.submit(injected_case, folder, "n12_stall", 12, fast_band, fast_vctrl, fastest[12],
                                 [-STALL, SLOW])]
        results = [job.result() for job in jobs]
        memory = fit.inject_memory(pairs.result())
    errors = sum(result[0] for result in results)
    # the stall run checks counting only
    cycles = [cycle for result in results[:len(results) - int(full)] for cycle in result[1]]
    every = [cycle for result in results for cycle in result[1]]
    (folder / "cycles.csv").write_text(
        "case,period_ps,own_edge_ps,sel_delay_ps,margin_own_ps,margin_fb_ps,skew_ps\n" + "".join(
            f"{c['case']},{c['period'] * 1e12:.3f},{c['own_s'] * 1e12:.3f},{c['sel_delay'] * 1e12:.3f},"
            f"{c['margin_own'] * 1e12:.3f},{c['margin_fb'] * 1e12:.3f},{c.get('skew', float('nan')) * 1e12:.3f}\n"
            for c in every))

    result = summarise(cycles) | {
            "count_errors": errors,
            "counter_devices": counter_devices(),
            "inject_memory_c_ps": memory["c"] * 1e12,
            "inject_memory_a_ps": memory["a"] * 1e12,
            "inject_memory_tau_ps": memory["tau"] * 1e12,
            "inject_memory_fit_ps": memory["residual"] * 1e12,
            "inject_memory_d_low_ps": memory["d_low"] * 1e12,
            "inject_memory_d_high_ps": memory["d_high"] * 1e12}
    if full:
        # the ring settles slowly after launch, so the drift is taken out before the count is read
        steady, drift = detrend(readings)
        even = np.mean([p for c, p in steady if c % 2 == 0])
        odd = np.mean([p for c, p in steady if c % 2])
        result |= {"period_pattern_ps": pattern_pp(steady, 20) * 1e12,
                   "period_repeat_ps": pattern_repeat(steady, 20) * 1e12,
                   "period_drift_ps": drift * 1e12,
                   "period_alternation_ps": (even - odd) * 1e12,
                   "ring_nominal_ghz": 1e-9 / float(np.mean([period for _, period in readings])),
                   "ring_fastest_ghz": 1e-9 / fast_period}
    return result


def main():
    folder = run_folder("select_counter")
    return bench_main(measure, folder, "select counter bench")


if __name__ == "__main__":
    sys.exit(main())

"""Testbench for the pfd, charge_pump, trim_dac and loop_filter blocks at one corner."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import bias, clock  # noqa: E402
from analysis.spice import SimulationError, bench_main, corner, prelude, read_table, run, run_dir, run_folder  # noqa: E402

FLOP = "DFFASRHQNx1_ASAP7_75t_R"
DRIVER = "INVx2_ASAP7_75t_R"
CELLS = ["pfd", "pump_bias", "charge_pump", "trim_dac", "loop_filter", FLOP, DRIVER]
CONTROLS = ["t0", "t1", "t2", "t3", "t4", "t5", "i0", "i1", "cp_en", "pfd_reset", "p0", "p1"]
RECORDED = ["vctrl", "up", "upb", "dn", "dnb", "dump", "ref_clk"]

RANGES = (0, 1, 2, 3)
REFERENCE_RANGE = 2
TRIM_CODES = (0, 16, 31, 32, 33, 48, 63)
LEVELS = ("bottom", "mid", "top")
PRESET_CODES = {"off": (0, 0), "mid": (1, 0), "top": (0, 1), "bottom": (1, 1)}
MARGIN = 0.15

REF_PERIOD = 4e-9
SPACING = 1.0e-9
PULSE = 100e-12
CONTROL_EDGE = 20e-12
REF_HIGH = 0.4e-9
CODE_SETTLE = 1.5e-9
ENABLE_STOP = 300e-9
ENABLE_STEP = 50e-12
ENABLE_TOLERANCE = 1e-3
MAX_STEP = 20e-12

# The kit cells stall ngspice when a step over 2 ps meets one of their edges, so a dummy source
# puts a breakpoint every MARK_STEP across every edge of the ref and fb drivers and the controls
# and the quiet spans between them run on longer steps.
# ngspice restarts at a tenth of the gap and at first order after each breakpoint, so a mark
# costs about 4.5 time points, but the offset at code 32 and Icp follow a 0.5 ps step with no
# marks: at tt the window middles read the offsets within 0.07 ps and Icp within 0.1 % of it,
# where a plain 2 ps step read the offsets 0.2 to 0.5 ps and the UP current 0.5 % high (both
# comparisons with range 2 read at codes 0, 63 and 32 alone and ref_clk's falls marked over
# 200 ps). Marks every 4 ps moved the offset at ff by up to 0.87 ps (doc/notes.rst, Cost of
# the block benches).
MARK_STEP = 2e-12
MARK_SPAN = (-30e-12, 300e-12)
# a falling ref or fb edge moves only the flops' clock inverters, which settle within 60 ps
FALL_SPAN = (-30e-12, 80e-12)

# drift windows around an event, from its first edge and from its last edge
BEFORE = (-0.3e-9, -0.04e-9)
AFTER = (0.4e-9, 0.7e-9)

CALIBRATION_CURRENT = 20e-6
CALIBRATION_WIDTH = 250e-12

FIRST_LEAD = -40e-12
LONG_LEADS = (-400e-12, -350e-12, -300e-12, -250e-12, -200e-12, -175e-12, -150e-12, -125e-12)
RECOVERY_CYCLES = 2
HELD_SKEW = 200e-12
START_RANGE = 3
SETTLE = 5e-9
# the 2 pF filter is still 7 % short of the top tap 3 ns after SETTLE at ss, so the preset's
# final level is read later
PRESET_FINAL = 12e-9
# ref_clk rises with each ref edge and falls half a reference period later, as the buffered
# reference does, so the PFD's clear fires once a comparison
CLEAR_AFTER = 0.5 * REF_PERIOD

# The kit flops can leave the operating point without a solution unless every node has a
# weak path to ground, so the decks with them carry rshunt (0.7 nA at most a node).
SHUNT = ".option rshunt=1e9"
OPTIONS = ".option method=trap reltol=1e-4"


# stimulus

class Schedule:
    """Control steps, ref, fb and ref_clk edges and measured events of one transient."""

    def __init__(self, levels):
        self.time = 0.0
        self.steps = {net: [(0.0, level)] for net, level in levels.items()}
        self.edges = []
        self.events = []
        self.charges = []
        self.rises = []
        self.clears = []

    def set(self, net, level):
        if self.steps[net][-1][1] != level:
            self.steps[net].append((self.time, level))

    def set_code(self, code):
        for bit in range(6):
            self.set(f"t{bit}", (code >> bit) & 1)

    def set_preset(self, name):
        p0, p1 = PRESET_CODES[name]
        self.set("p0", p0)
        self.set("p1", p1)

    def wait(self, duration):
        self.time += duration

    def compare(self, lead, label, spacing=REF_PERIOD):
        """A ref edge and an fb edge lead seconds later; a positive lead is an UP pulse.

        The event runs on to the fall of ref_clk, so its charge includes the clear's.
        """
        ref, fb = self.time + max(0.0, -lead), self.time + max(0.0, lead)
        self.edges.append((ref, fb))
        self._cycle(label, lead, ref, spacing)

    def lone_ref(self, label, spacing=REF_PERIOD):
        """A ref edge with no fb edge, held until the fall of ref_clk clears it."""
        self.edges.append((self.time, None))
        self._cycle(label, None, self.time, spacing)

    def _cycle(self, label, lead, ref, spacing):
        start, stop = self.time, ref + CLEAR_AFTER
        if start + spacing < stop + AFTER[1] - BEFORE[0]:
            raise ValueError(f"event {label} needs {(stop + AFTER[1] - BEFORE[0] - start) * 1e9:.2f} ns, "
                             f"not {spacing * 1e9:.2f} ns")
        self.rises.append(ref)
        self.clears.append(stop)
        self.events.append({"label": label, "lead": lead, "start": start, "stop": stop})
        self.time += spacing

    def inject(self, charge, label):
        """A known charge into vctrl from the bench's own current source."""
        self.charges.append((self.time, charge))
        self.events.append({"label": label, "lead": 0.0, "start": self.time,
                            "stop": self.time + CALIBRATION_WIDTH + CONTROL_EDGE})
        self.time += SPACING


def control_lines(net, steps):
    """A logic output that changes at the given times, with real edges through 1 kohm."""
    points = ["0", "{vdd}" if steps[0][1] else "0"]
    for time, level in steps[1:]:
        points += [f"{time:.6g}", "0" if level else "{vdd}",
                   f"{time + CONTROL_EDGE:.6g}", "{vdd}" if level else "0"]
    return [f"vs_{net} {net}_src 0 pwl({' '.join(points)})", f"rs_{net} {net}_src {net} 1k"]


def edge_lines(name, times):
    """Rising edges at the given times through two kit inverters, falling REF_HIGH later."""
    points = ["0", "0"]
    for time in times:
        points += [f"{time - CONTROL_EDGE:.6g}", "0", f"{time:.6g}", "{vdd}",
                   f"{time + REF_HIGH:.6g}", "{vdd}", f"{time + REF_HIGH + CONTROL_EDGE:.6g}", "0"]
    source = f"pwl({' '.join(points)})" if times else "dc 0"
    return [f"v{name} {name}_src 0 {source}",
            f"x{name}_a vss vdd {name}_src {name}_n {DRIVER}",
            f"x{name}_b vss vdd {name}_n {name}_q {DRIVER}"]


def calibration_lines(charges):
    points = ["0", "0"]
    for time, charge in charges:
        current = charge / CALIBRATION_WIDTH
        points += [f"{time:.6g}", "0", f"{time + CONTROL_EDGE:.6g}", f"{current:.6g}",
                   f"{time + CALIBRATION_WIDTH:.6g}", f"{current:.6g}",
                   f"{time + CALIBRATION_WIDTH + CONTROL_EDGE:.6g}", "0"]
    return [f"ical 0 vctrl pwl({' '.join(points)})"]


def mark_lines(times, falls=()):
    """A dummy source with a breakpoint every MARK_STEP around each of the given times, over
    MARK_SPAN, and around each falling input edge, over FALL_SPAN."""
    spans = []
    marked = [(time, MARK_SPAN) for time in times] + [(time, FALL_SPAN) for time in falls]
    for time, span in sorted(marked):
        start, stop = time + span[0], time + span[1]
        if spans and start <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], stop)
        else:
            spans.append([max(start, MARK_STEP), stop])
    points, level = ["0", "0"], 0
    for start, stop in spans:
        for index in range(int(round((stop - start) / MARK_STEP)) + 1):
            level = 1 - level
            points += [f"{start + index * MARK_STEP:.6g}", f"{level}m"]
    return [f"vmark mark 0 pwl({' '.join(points)})", "rmark mark 0 1k"]


def edge_times(schedule):
    """Times of the control steps, rising input edges and charges, and of the falling input edges."""
    times = [moment for net in CONTROLS for moment, _ in schedule.steps[net][1:]]
    falls = []
    for ref, fb in schedule.edges:
        times += [ref] + ([fb] if fb is not None else [])
        falls += [ref + REF_HIGH] + ([fb + REF_HIGH] if fb is not None else [])
    times += [moment for moment, _ in schedule.charges]
    times += schedule.clears
    return times, falls


def clock_lines(rises, falls):
    """ref_clk through two kit inverters, low from the start, rising and falling at the given times."""
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    if [level for _, level in edges] != [1, 0] * len(rises) or len(rises) != len(falls):
        raise ValueError("ref_clk must rise and fall in turn")
    points = ["0", "0"]
    for time, level in edges:
        points += [f"{time - CONTROL_EDGE:.6g}", "0" if level else "{vdd}", f"{time:.6g}", "{vdd}" if level else "0"]
    source = f"pwl({' '.join(points)})" if edges else "dc 0"
    return [f"vref_clk ref_clk_src 0 {source}",
            f"xref_clk_a vss vdd ref_clk_src ref_clk_n {DRIVER}",
            f"xref_clk_b vss vdd ref_clk_n ref_clk {DRIVER}"]


def bias_lines(stop, start):
    """pump_bias on a clock of its own at fref, since the bench's ref_clk follows its events,
    with its slow nodes started settled."""
    return [*bias.clock_lines("bias_clk", stop), *bias.mark_lines(stop), "xpbias bias_clk pb vdd vss pump_bias",
            bias.ic_line(start, "xpbias")]


def chain_deck(title, folder, schedule, vctrl, record, start):
    """PFD, pump, trim and filter as they sit in the core, with Cf as the pump's only load."""
    lines = [f"* pump bench, {title}"] + prelude(CELLS, folder)
    lines += ["vsup vdd 0 {vdd}", "vss vss 0 0"]
    for net in CONTROLS:
        lines += control_lines(net, schedule.steps[net])
    lines += edge_lines("ref", [ref for ref, _ in schedule.edges])
    lines += edge_lines("fb", [fb for _, fb in schedule.edges if fb is not None])
    lines += clock_lines(schedule.rises, schedule.clears)
    if schedule.charges:
        lines += calibration_lines(schedule.charges)
    lines += ["xpfd ref_q fb_q ref_clk pfd_reset up upb dn dnb vdd vss pfd",
              "xpump up upb dn dnb cp_en i0 i1 pb vctrl vpark vdd vss charge_pump",
              "xtrim up dn t0 t1 t2 t3 t4 t5 i0 i1 pb vctrl vdd vss trim_dac",
              "xfilter vctrl vpark p0 p1 vdd vss loop_filter",
              *bias_lines(schedule.time, start),
              *mark_lines(*edge_times(schedule)),
              SHUNT, OPTIONS,
              f".ic v(vctrl)={vctrl:.5f}",
              f".tran 1p {schedule.time:.6g} 0 {MAX_STEP:.3g}",
              ".control", "run",
              f"wrdata {record} v(vctrl) v(up) v(upb) v(dn) v(dnb) v(vpark) v(ref_clk)",
              ".endc"]
    return "\n".join(lines)


def simulate(folder, name, schedule, vctrl, start):
    run(chain_deck(name, folder, schedule, vctrl, f"{name}.txt", start), folder, name)
    return read_table(run_dir(folder, name) / f"{name}.txt", RECORDED)


def window_schedule(level, icp_range):
    """One range at one level of the window, with the trim codes at mid and Cf at the reference range.

    vctrl starts from .ic and every bias from the operating point, so nothing has to settle
    before the first event.
    """
    schedule = Schedule({"cp_en": 1, "pfd_reset": 1, "p0": 0, "p1": 0, "t0": 0, "t1": 0, "t2": 0, "t3": 0,
                         "t4": 0, "t5": 1, "i0": icp_range & 1, "i1": icp_range >> 1 & 1})
    schedule.wait(0.5e-9)
    schedule.set("pfd_reset", 0)
    schedule.wait(1e-9)
    schedule.compare(0.0, "zero")
    if level == "mid":
        for code in (TRIM_CODES if icp_range == REFERENCE_RANGE else (0, 63)):
            if code == 32:
                continue
            schedule.set_code(code)
            schedule.wait(CODE_SETTLE)
            schedule.compare(0.0, f"code{code}")
        # code 32 is read again after a change, as every other code is: the first event after
        # pfd_reset's release carries about 3 aC more at tt and 8.6 aC less at ff than later ones
        schedule.set_code(32)
        schedule.wait(CODE_SETTLE)
        schedule.compare(0.0, "code32")
    schedule.compare(PULSE, "up")
    schedule.compare(-PULSE, "dn")

    # Cf comes last because the known charge also moves the dump off vctrl for a while
    if level == "mid" and icp_range == REFERENCE_RANGE:
        schedule.inject(CALIBRATION_CURRENT * CALIBRATION_WIDTH, "calibration")
    return schedule


def clear_schedule():
    """A lone ref edge held until the fall of ref_clk clears it, then a coincident pair."""
    schedule = Schedule({"cp_en": 1, "pfd_reset": 1, "p0": 0, "p1": 0, "t0": 0, "t1": 0, "t2": 0, "t3": 0,
                         "t4": 0, "t5": 1, "i0": REFERENCE_RANGE & 1, "i1": REFERENCE_RANGE >> 1 & 1})
    schedule.wait(0.5e-9)
    schedule.set("pfd_reset", 0)
    schedule.wait(1e-9)
    schedule.lone_ref("lone")
    schedule.compare(0.0, "paired")
    return schedule


def start_schedule():
    """The PFD held, then released into a pull-in of long DN pulses, and recovery.

    The pump is biased from the operating point on, as it is from reset exit in the product,
    where microseconds pass before the PFD is released; enable_settle shows that this is enough.
    """
    schedule = Schedule({"cp_en": 1, "pfd_reset": 1, "p0": 0, "p1": 1,
                         "t0": 0, "t1": 0, "t2": 0, "t3": 0, "t4": 0, "t5": 1,
                         "i0": START_RANGE & 1, "i1": START_RANGE >> 1 & 1})
    schedule.wait(1e-9)
    schedule.compare(HELD_SKEW, "held")
    schedule.set_preset("off")
    schedule.wait(0.5e-9)
    schedule.set("pfd_reset", 0)
    schedule.wait(2e-9)
    schedule.compare(FIRST_LEAD, "first")
    for index, lead in enumerate(LONG_LEADS):
        schedule.compare(lead, f"long{index}")
    for index in range(RECOVERY_CYCLES):
        schedule.compare(0.0, f"after{index}")
    return schedule


# waveform measurements

def _window(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size != values.size:
        raise ValueError(f"time has {time.size} samples and values {values.size}")
    if not time.size or start < time[0] or stop > time[-1]:
        raise ValueError(f"the waveform does not cover {start:.4g} s to {stop:.4g} s")
    grid = np.linspace(start, stop, 41)
    return grid, np.interp(grid, time, values)


def line_fit(time, values, start, stop):
    """Slope and intercept of a straight line fitted over start to stop."""
    grid, samples = _window(time, values, start, stop)
    slope, intercept = np.polyfit(grid, samples, 1)
    return slope, intercept


def step(time, values, start, stop):
    """Change of values across an event from start to stop, with the drift on either side taken out.

    Lines are fitted to the quiet spans before start and after stop and are compared at the
    middle of the event, so a steady leakage does not count as charge.
    """
    if stop < start:
        raise ValueError("an event must stop after it starts")
    middle = 0.5 * (start + stop)
    slope_before, offset_before = line_fit(time, values, start + BEFORE[0], start + BEFORE[1])
    slope_after, offset_after = line_fit(time, values, stop + AFTER[0], stop + AFTER[1])
    return (slope_after * middle + offset_after) - (slope_before * middle + offset_before)


def drift(time, values, start):
    """Slope of values over the quiet span before start."""
    return line_fit(time, values, start + BEFORE[0], start + BEFORE[1])[0]


def level_at(time, values, moment):
    return float(np.interp(moment, np.asarray(time, float), np.asarray(values, float)))


def crossing(time, values, level, edge, start, stop):
    """The one crossing of level on the given edge between start and stop."""
    found = [moment for moment in clock.crossings(time, values, level, edge) if start <= moment <= stop]
    if len(found) != 1:
        raise SimulationError(f"{len(found)} {edge} crossings of {level:.3f} V from {start:.4g} to {stop:.4g} s, not one")
    return found[0]


def event_charges(table, events, cf):
    """Charge into vctrl at each event (C), read from the vctrl step on cf."""
    return {event["label"]: step(table["time"], table["vctrl"], event["start"], event["stop"]) * cf
            for event in events}


def calibrate_cf(table, events):
    """Cf (F) from the vctrl step for the bench's known charge."""
    event = next((item for item in events if item["label"] == "calibration"), None)
    if event is None:
        raise SimulationError("the run holds no calibration charge")
    change = step(table["time"], table["vctrl"], event["start"], event["stop"])
    if change <= 0:
        raise SimulationError(f"the known charge moved vctrl by {change * 1e3:.4f} mV")
    return CALIBRATION_CURRENT * CALIBRATION_WIDTH / change


def pump_currents(charges, width=PULSE):
    """UP and DN currents (A) from the zero, UP and DN events of one run."""
    up = (charges["up"] - charges["zero"]) / width
    dn = (charges["zero"] - charges["dn"]) / width
    if up <= 0 or dn <= 0:
        raise SimulationError(f"pump currents have the wrong sign ({up:.3g}, {dn:.3g} A)")
    return up, dn


def mismatch_pct(up, dn):
    return 200 * abs(up - dn) / (up + dn)


def spread_pct(currents):
    """Widest spread of a set of currents around their middle."""
    low, high = min(currents), max(currents)
    return 100 * (high - low) / (high + low)


def reset_pulse(table, event, vdd):
    """PFD reset pulse and the skews of the switch drive at a coincident event."""
    time, start = table["time"], event["start"] - 0.05e-9
    stop = start + 0.4e-9
    half = vdd / 2
    up_rise = crossing(time, table["up"], half, "rise", start, stop)
    dn_rise = crossing(time, table["dn"], half, "rise", start, stop)
    up_fall = crossing(time, table["up"], half, "fall", start, stop)
    dn_fall = crossing(time, table["dn"], half, "fall", start, stop)
    upb_fall = crossing(time, table["upb"], half, "fall", start, stop)
    dnb_fall = crossing(time, table["dnb"], half, "fall", start, stop)
    return {"pulse": min(up_fall, dn_fall) - max(up_rise, dn_rise),
            "delay": up_rise - event["start"],
            "pair_skew": max(abs(upb_fall - up_rise), abs(dnb_fall - dn_rise)),
            "output_skew": abs(upb_fall - dn_rise)}


def interpolate(levels, values, vctrl):
    order = np.argsort(levels)
    return float(np.interp(vctrl, np.asarray(levels, float)[order], np.asarray(values, float)[order]))


def pulse_errors(charges, events, vctrl, pump):
    """Charge of each long pulse against Icp times its width, at the vctrl it started from.

    pump holds the window levels (V) and the DN current (A) at each, for the start range.
    """
    rows = []
    for event in events:
        if not event["label"].startswith(("first", "long")):
            continue
        width = -event["lead"]
        if width <= 0:
            raise SimulationError(f"event {event['label']} is not a DN pulse")
        current = interpolate(pump["levels"], pump["dn"], vctrl[event["label"]])
        expected = -current * width
        rows.append({"label": event["label"], "width": width, "vctrl": vctrl[event["label"]],
                     "charge": charges[event["label"]], "expected": expected,
                     "error_pct": 100 * (charges[event["label"]] / expected - 1)})
    if not rows:
        raise SimulationError("the run holds no DN pulses")
    return rows


def worst(values):
    """The value of largest magnitude."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=abs)


# runs

def run_window(folder, level, icp_range, values):
    vctrl = {"bottom": MARGIN, "mid": values["vdd"] / 2, "top": values["vdd"] - MARGIN}[level]
    schedule = window_schedule(level, icp_range)
    table = simulate(folder, f"window_{level}_r{icp_range}", schedule, vctrl, values["bias"])
    return {"table": table, "events": schedule.events}


def enable_settle(folder, values):
    """Time from cp_en rising until the dump and the replica settle against vctrl.

    Nothing switches in the kit cells here, so the run takes long steps.
    """
    schedule = Schedule({"cp_en": 0, "pfd_reset": 1, "p0": 0, "p1": 0, "t0": 0, "t1": 0, "t2": 0, "t3": 0,
                         "t4": 0, "t5": 1, "i0": START_RANGE & 1, "i1": START_RANGE >> 1 & 1})
    schedule.wait(1e-9)
    schedule.set("cp_en", 1)
    lines = ["* pump bench, enable"] + prelude(CELLS, folder) + ["vsup vdd 0 {vdd}", "vss vss 0 0"]
    for net in CONTROLS:
        lines += control_lines(net, schedule.steps[net])
    # ref_clk is held high because pfd_reset holds the flops all through this run, so the clear
    # has nothing to clear, and its drivers' edges would stall the long steps
    lines += edge_lines("ref", []) + edge_lines("fb", []) + ["vref_clk ref_clk 0 {vdd}"]
    lines += ["xpfd ref_q fb_q ref_clk pfd_reset up upb dn dnb vdd vss pfd",
              "xpump up upb dn dnb cp_en i0 i1 pb vctrl vpark vdd vss charge_pump",
              "xtrim up dn t0 t1 t2 t3 t4 t5 i0 i1 pb vctrl vdd vss trim_dac",
              "xfilter vctrl vpark p0 p1 vdd vss loop_filter",
              *bias_lines(ENABLE_STOP, values["bias"]),
              SHUNT, OPTIONS, f".ic v(vctrl)={values['vdd'] / 2:.5f}",
              f".tran 10p {ENABLE_STOP:.6g} 0 {ENABLE_STEP:.3g}",
              ".control", "run", "wrdata enable.txt v(vctrl) v(vpark) v(xpump.rep)", ".endc"]
    run("\n".join(lines), folder, "enable")
    table = read_table(run_dir(folder, "enable") / "enable.txt", ["vctrl", "dump", "rep"])
    return {"settle": settle_time(table, 1e-9), "dump": table["dump"][-1] - table["vctrl"][-1],
            "rep": table["rep"][-1] - table["vctrl"][-1]}


def settle_time(table, start):
    """Time after start until dump and rep stay within ENABLE_TOLERANCE of their final offsets from vctrl.

    The amplifiers keep a small static offset, which is reported with the pump's figures and
    is not counted here. The last tenth of the run must already be flat.
    """
    time = np.asarray(table["time"], float)
    offsets = [np.asarray(table[name], float) - np.asarray(table["vctrl"], float) for name in ("dump", "rep")]
    error = np.maximum(*[np.abs(offset - offset[-1]) for offset in offsets])
    outside = np.flatnonzero(error > ENABLE_TOLERANCE)
    if outside.size and time[outside[-1]] > time[-1] - 0.1 * (time[-1] - time[0]):
        raise SimulationError(f"the pump has not settled {time[-1] * 1e9:.0f} ns after enable")
    return (time[outside[-1] + 1] if outside.size else time[0]) - start


def run_clear(folder, values):
    """pfd_clear_ps, from the fall of ref_clk at the PFD to the end of a lone UP pulse."""
    schedule = clear_schedule()
    table = simulate(folder, "clear", schedule, values["vdd"] / 2, values["bias"])
    half = values["vdd"] / 2
    lone = next(event for event in schedule.events if event["label"] == "lone")
    start, stop = lone["start"] - 0.05e-9, lone["stop"] + 0.3e-9
    rise = crossing(table["time"], table["up"], half, "rise", start, stop)
    fall = crossing(table["time"], table["up"], half, "fall", start, stop)
    clock_fall = crossing(table["time"], table["ref_clk"], half, "fall", start, stop)
    if fall < clock_fall:
        raise SimulationError(f"the lone UP pulse ended {(clock_fall - fall) * 1e12:.1f} ps before ref_clk fell")
    paired = next(event for event in schedule.events if event["label"] == "paired")
    pulse = reset_pulse(table, paired, values["vdd"])
    return {"pfd_clear_ps": (fall - clock_fall) * 1e12, "pfd_lone_up_ns": (fall - rise) * 1e9,
            "pfd_reset_after_clear_ps": pulse["pulse"] * 1e12}


def run_start(folder, values):
    schedule = start_schedule()
    table = simulate(folder, "start", schedule, values["vdd"] - MARGIN, values["bias"])
    return {"table": table, "events": schedule.events}


def filter_deck(title, folder, preset_lines, tail, start, stop, pump_vctrl="vctrl"):
    lines = [f"* pump bench, {title}"] + prelude(["pump_bias", "charge_pump", "loop_filter"], folder) + [
        "vsup vdd 0 {vdd}", "vss vss 0 0", "vbench vbench 0 {vdd}"]
    for net, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("cp_en", 1), ("i0", 0), ("i1", 1)):
        lines.append(f"rtie_{net} {net} {'vbench' if level else '0'} 1k")
    lines += preset_lines + [f"xpump up upb dn dnb cp_en i0 i1 pb {pump_vctrl} vpark vdd vss charge_pump",
                             "xfilter vctrl vpark p0 p1 vdd vss loop_filter"] + bias_lines(stop, start) + tail
    return "\n".join(lines)


def filter_leakage(folder, values):
    """Worst current into the idle filter over the window, with park from the pump."""
    vdd = values["vdd"]
    worst_leak = 0.0
    for index, vctrl in enumerate((MARGIN, vdd / 2, vdd - MARGIN)):
        lines = ["rtie_p0 p0 0 1k", "rtie_p1 p1 0 1k", f"vhold vctrl 0 {vctrl:.4f}", f"vfollow vpump 0 {vctrl:.4f}"]
        tail = [".tran 10p 1n", ".meas tran leak avg i(vhold) from=0.5n to=1n"]
        deck = filter_deck(f"filter leakage at {vctrl:.3f} V", folder, lines, tail, values["bias"], 1e-9, "vpump")
        result = run(deck, folder, f"leak_{index}")
        worst_leak = max(worst_leak, abs(result["leak"]))
    return worst_leak


def filter_presets(folder, values):
    """Each preset from the far side of the window: worst remaining error after 5 ns."""
    vdd = values["vdd"]
    worst_error = 0.0
    for name, start, target in (("mid", 0.0, vdd / 2), ("top", 0.0, vdd - MARGIN), ("bottom", vdd, MARGIN)):
        p0, p1 = PRESET_CODES[name]
        lines = control_lines("p0", [(0.0, 0), (10e-12, p0)]) + control_lines("p1", [(0.0, 0), (10e-12, p1)])
        tail = [f".ic v(vctrl)={start}", f".tran 5p {SETTLE + PRESET_FINAL + 0.1e-9}",
                f".meas tran early find v(vctrl) at={SETTLE + 30e-12}",
                f".meas tran final find v(vctrl) at={SETTLE + PRESET_FINAL}"]
        deck = filter_deck(f"filter preset {name}", folder, lines, tail, values["bias"], SETTLE + PRESET_FINAL + 0.1e-9)
        result = run(deck, folder, f"preset_{name}")
        worst_error = max(worst_error, abs(result["early"] - result["final"]) / abs(result["final"] - start))
        if abs(result["final"] - target) > 0.03:
            raise SimulationError(f"preset {name} settles at {result['final']:.3f} V, not {target:.3f} V")
    return worst_error


def write_pulses(folder, rows, cf):
    lines = ["label width_ps vctrl_v charge_fc expected_fc error_pct"]
    lines += [f"{row['label']} {row['width'] * 1e12:.1f} {row['vctrl']:.5f} {row['charge'] * 1e15:.4f} "
              f"{row['expected'] * 1e15:.4f} {row['error_pct']:.3f}" for row in rows]
    (Path(folder) / "long_pulses.txt").write_text("\n".join(lines) + "\n")


def figures(values, windows, start, leak, preset_error, enable, levels=LEVELS):
    """Every printed figure from the measured runs; without start and enable runs, the loop model's set."""
    reference = windows["mid", REFERENCE_RANGE]
    cf = calibrate_cf(reference["table"], reference["events"])
    charges = {key: event_charges(run["table"], run["events"], cf) for key, run in windows.items()}
    levels_at = {key: level_at(run["table"]["time"], run["table"]["vctrl"], run["events"][0]["start"])
                 for key, run in windows.items()}

    result = {}
    currents = {}
    for icp_range in RANGES:
        for level in levels:
            currents[icp_range, level] = pump_currents(charges[level, icp_range])
        up, dn = currents[icp_range, "mid"]
        icp = 0.5 * (up + dn)
        mid = charges["mid", icp_range]
        codes = {code: mid[f"code{code}"] / icp for code in ((0, 32, 63) if icp_range != REFERENCE_RANGE else TRIM_CODES)}
        result[f"icp_up_r{icp_range}_ua"] = up * 1e6
        result[f"icp_dn_r{icp_range}_ua"] = dn * 1e6
        # the mismatch and spread are figures over the whole window, so only the full bench prints them
        if len(levels) > 1:
            result[f"cp_mismatch_r{icp_range}_pct"] = max(mismatch_pct(*currents[icp_range, level]) for level in levels)
            result[f"icp_spread_r{icp_range}_pct"] = spread_pct([value for level in levels for value in currents[icp_range, level]])
        result[f"pump_offset_r{icp_range}_ps"] = codes[32] * 1e12
        result[f"trim_step_r{icp_range}_ps"] = (codes[63] - codes[0]) / 63 * 1e12
        result[f"trim_range_low_r{icp_range}_ps"] = (codes[0] - codes[32]) * 1e12
        result[f"trim_range_high_r{icp_range}_ps"] = (codes[63] - codes[32]) * 1e12
        if icp_range == REFERENCE_RANGE:
            steps = [(codes[b] - codes[a]) / (b - a) for a, b in zip(TRIM_CODES, TRIM_CODES[1:])]

    up, dn = currents[REFERENCE_RANGE, "mid"]
    icp = 0.5 * (up + dn)
    first = next(event for event in reference["events"] if event["label"] == "zero")
    pulse = reset_pulse(reference["table"], first, values["vdd"])

    # pull-in from the top of the window at the start range
    rows = []
    if start is not None:
        start_charges = event_charges(start["table"], start["events"], cf)
        start_vctrl = {event["label"]: level_at(start["table"]["time"], start["table"]["vctrl"], event["start"])
                       for event in start["events"]}
        pump = {"levels": [levels_at[level, START_RANGE] for level in LEVELS],
                "dn": [currents[START_RANGE, level][1] for level in LEVELS]}
        rows = pulse_errors(start_charges, start["events"], start_vctrl, pump)
        start_icp = 0.5 * sum(currents[START_RANGE, "mid"])
        held = next(event for event in start["events"] if event["label"] == "held")
        held_window = [index for index, moment in enumerate(start["table"]["time"])
                       if held["start"] - 0.05e-9 <= moment <= held["stop"] + 0.5e-9]
        held_max = max(max(start["table"]["up"][index], start["table"]["dn"][index]) for index in held_window)

    # leakage on vctrl with everything idle, from the drift before the zero events, signed
    # as charge into vctrl, the largest over the levels run
    idle = max((drift(run["table"]["time"], run["table"]["vctrl"], run["events"][0]["start"])
                for key, run in windows.items() if key[1] == REFERENCE_RANGE), key=abs)

    result.update({
        "pfd_reset_ps": pulse["pulse"] * 1e12,
        "pfd_delay_ps": pulse["delay"] * 1e12,
        "pfd_pair_skew_ps": pulse["pair_skew"] * 1e12,
        "pfd_output_skew_ps": pulse["output_skew"] * 1e12,
        "icp_up_ua": up * 1e6,
        "icp_dn_ua": dn * 1e6,
        "cf_pf": cf * 1e12,
        "icp_over_cf_rel": icp / cf / 30e-6 * 1e-12,
        "trim_step_ps": result[f"trim_step_r{REFERENCE_RANGE}_ps"],
        "trim_step_min_ps": min(steps) * 1e12,
        "trim_step_max_ps": max(steps) * 1e12,
        "trim_range_low_ps": result[f"trim_range_low_r{REFERENCE_RANGE}_ps"],
        "trim_range_high_ps": result[f"trim_range_high_r{REFERENCE_RANGE}_ps"],
        "pump_offset_ps": result[f"pump_offset_r{REFERENCE_RANGE}_ps"],
        "idle_leak_offset_ps": idle * cf * REF_PERIOD / icp * 1e12,
        "filter_leak_offset_ps": leak * REF_PERIOD / icp * 1e12,
        "preset_error_pct": preset_error * 100,
    })
    if len(levels) > 1:
        result["cp_mismatch_pct"] = max(result[f"cp_mismatch_r{icp_range}_pct"] for icp_range in RANGES)
    if start is not None:
        result.update({
            "pfd_held_max_v": held_max,
            "first_step_error_pct": rows[0]["error_pct"],
            "long_pulse_error_pct": worst(row["error_pct"] for row in rows[1:]),
            "recovery_offset_ps": worst(start_charges[f"after{index}"] for index in range(RECOVERY_CYCLES)) / start_icp * 1e12,
        })
    if enable is not None:
        result.update({
            "enable_settle_ns": enable["settle"] * 1e9,
            "dump_offset_mv": enable["dump"] * 1e3,
            "replica_offset_mv": enable["rep"] * 1e3,
        })
    return result, rows, cf


def measure(folder, workers=2, full=True):
    """The pump bench at the corner. Without full, only what the loop model is fitted from:
    the window middle at every range, the leakage and the presets, in about a fifth of the time.
    """
    values = corner() | {"bias": bias.start(folder)}
    levels = LEVELS if full else ("mid",)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        start = pool.submit(run_start, folder, values) if full else None
        windows = {(level, icp_range): pool.submit(run_window, folder, level, icp_range, values)
                   for level in levels for icp_range in RANGES}
        leak = pool.submit(filter_leakage, folder, values)
        presets = pool.submit(filter_presets, folder, values)
        clear = pool.submit(run_clear, folder, values)
        enable = pool.submit(enable_settle, folder, values) if full else None
        windows = {level: job.result() for level, job in windows.items()}
        result, rows, cf = figures(values, windows, start.result() if full else None, leak.result(), presets.result(),
                                   enable.result() if full else None, levels)
        result |= clear.result()
    if rows:
        write_pulses(folder, rows, cf)
    return result


def main():
    folder = run_folder("pump")
    return bench_main(measure, folder, "pump bench")


if __name__ == "__main__":
    sys.exit(main())

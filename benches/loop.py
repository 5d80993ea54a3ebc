import argparse
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from analysis import bias, clock, roots, spice, step
from benches.cosim import LogicError, build_logic

FREF = 250e6
TREF = 1 / FREF
N = 20
TRIM = 32
ICP_RANGE = 2

# ref_in edges come every TREF from FIRST_EDGE; the ring is released in the low phase
# before the edge at LAUNCH, and pfd_reset lets the pump act from the next edge on. After the
# supplies ramp, the pump's balance amplifier slews its gate down from near the rail, and the
# dump reaches vctrl about 12 ns later at ff and 15 ns at tt (11 mV off at 15 ns at ss). The
# launch waits PUMP_SETTLE reference periods for it, since an unsettled dump charged vctrl
# on the first pulses (doc/notes.rst, First pump step in deck L).
FIRST_EDGE = 1e-9
PUMP_SETTLE = 3
LAUNCH = FIRST_EDGE + (1 + PUMP_SETTLE) * TREF
RELEASE = LAUNCH - 0.375 * TREF
PUMP_ON = LAUNCH + 0.25 * TREF
# 200 steps a ring cycle at 5 GHz. A 2 ps step halves the cost. It moved dj at ff from 1.43 to
# 1.89 ps and kept every row of the lock window with margin at tt, ss and ff, where a 1 ps deck
# with the step would take about 66 CPU-minutes a corner (doc/notes.rst, Time step of the
# transistor decks). Deck L runs at 2 ps with the step at the corners named here, and stops
# after its lock window at MAX_STEP elsewhere.
MAX_STEP = 1e-12
STEPPED_CORNERS = {"tt": 2e-12, "ss": 2e-12, "ff": 2e-12}

# detector comparisons: settling, the lock window, the cycle that holds the step, its response.
# A comparison costs about 45 s of one core at 2 ps and 75 s at 1 ps on the host of the last
# CI run (doc/notes.rst, Cost of a time point on this host).
SETTLE = 20
WINDOW = 16
STEP = 20e-12
STEP_CYCLE = SETTLE + WINDOW + 1
AFTER = 16

# the model starts from the locked state and takes WINDOW cycles to settle on its own offset
# before the WINDOW cycles that give it
MODEL_STEP = 2 * WINDOW

# supplies ramp up from zero with uic, since the dynamic nodes of the TSPC stages give the
# operating point no solution to find, and its fallback loses the .ic on vctrl
RAMP = 0.5e-9
OPTIONS = "abstol=1e-10 vntol=1e-5"

# the free-running runs that find the start point sit this far either side of their centre (V)
REFINE_SPAN = 0.02

# the first comparison falls 0.6 to 7.1 ps short of the free-running estimate's aim, most at
# ff (loop bench at tt, ss and ff, 30 ps aimed), so the aim keeps it past 20 ps at every corner
START_FAST = 30e-12

# the logic's outputs change 100 ps after its clock, so that a trim move never lands
# inside the PFD reset pulse
LOGIC_DELAY = 100e-12
LOGIC_EDGE = 20e-12
# the lock detector's inputs come from the core's phase check, window comparator and
# reference timer
DETECTOR_INPUTS = ["phase_err", "vc_high", "vc_low", "ref_quiet"]
LOGIC_INPUTS = ["ref_clk", "early", "rst_n", "load"] + DETECTOR_INPUTS + [f"preset{bit}" for bit in range(5, -1, -1)]
LOGIC_OUTPUTS = [f"trim{bit}" for bit in range(5, -1, -1)] + ["lock", "lost"]
RESET_END = 0.7e-9

# the preset loads on reference edge 0 and the first comparison is on the edge after the
# launch, so the integrator's first decision is the first comparison of the lock window
LOGIC_SETTLE = SETTLE + 2 + PUMP_SETTLE
LOAD_END = FIRST_EDGE + 0.5 * TREF

BLOCKS = ["ref_buffer", "edge_mux", "delay_cell", "cap_bank", "ring_bias", "buffer_bias", "tap_buffer",
          "select_counter", "counter_stage", "pfd", "pump_bias", "charge_pump", "trim_dac", "loop_filter", "sampler", "divider", "output_buffer",
          "phase_check", "window_comparator", "ref_timer"]
KIT = ["DFFASRHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "AND2x2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R",
       "NAND2x1_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R"]
LEVELS = ["spice/ring.sp", "spice/mdll_core.sp"]
TRIM_PINS = [f"t{bit}" for bit in range(6)]
SIGNALS = {"ref_q": "xcore.ref_q", "fb_q": "xcore.fb_q", "clk_out": "clk_out", "vctrl": "xcore.vctrl",
           "icore": "i(vcore)", "fb": "xcore.fb", "ref": "xcore.ref", "sel": "xcore.sel",
           "mux_out": "xcore.mux_out", "early": "early", "ref_clk": "ref_clk", "up": "xcore.up",
           "dn": "xcore.dn"} | {pin: pin for pin in TRIM_PINS} | {name: name for name in DETECTOR_INPUTS}
# the logic's own outputs, recorded only where the logic is in the deck
LOGIC_SIGNALS = {"lock": "lock_a", "lost": "lost_a"}

# A deck started slow ends in lock when its last WINDOW comparisons are all paired and their
# peak-to-peak error is within the lock row's bound. A start 50 or 150 ps slow gets one
# saturated UP and then comes in from about 300 ps fast, so these decks settle longer than
# deck L.
LOCK_WANDER = 1e-12
SLOW_SETTLE = 36


def stepped_corner():
    return spice.corner()["name"] in STEPPED_CORNERS


def max_step():
    return STEPPED_CORNERS.get(spice.corner()["name"], MAX_STEP)


def cells():
    return BLOCKS + KIT


def levels():
    return [f'.include "{spice.ROOT / path}"' for path in LEVELS]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def tie(net, level):
    return f"rtie_{net} {net} {'vbench' if level else '0'} 1"


def driven(net, steps):
    """A logic output that changes at the given times, with 20 ps edges through 1 kohm."""
    points = ["0", "{vdd}" if steps[0][1] else "0"]
    for time, level in steps[1:]:
        before = "0" if level else "{vdd}"
        after = "{vdd}" if level else "0"
        points += [f"{time - 20e-12:.6g}", before, f"{time:.6g}", after]
    return [f"vs_{net} {net}_src 0 pwl({' '.join(points)})", f"rs_{net} {net}_src {net} 1k"]


def reference_edge(index):
    """Start of the index-th rising edge of ref_in; edges from the step cycle on come STEP late."""
    late = STEP if index >= 1 + PUMP_SETTLE + STEP_CYCLE else 0.0
    return FIRST_EDGE + index * TREF + late


def reference(stop, stepped, gap=()):
    """ref_in from a 200 ohm source with 30 ps edges, as a PWL that can carry the step; the
    periods whose edge index is in gap stay low."""
    points = ["0", "0"]
    for index in range(int(stop / TREF) + 2):
        start = reference_edge(index) if stepped else FIRST_EDGE + index * TREF
        if start > stop:
            break
        if index in gap:
            continue
        points += [f"{start:.6g}", "0", f"{start + 30e-12:.6g}", "{vdd}",
                   f"{start + 0.5 * TREF:.6g}", "{vdd}", f"{start + 0.5 * TREF + 30e-12:.6g}", "0"]
    return [f"vref ref_src 0 pwl({' '.join(points)})", "rref ref_src ref_in 200"]


def logic_lines(library, preset):
    """The trim integrator and lock detector in d_cosim, driving the trim pins through inverters."""
    vdd = spice.corner()["vdd"]
    half = vdd / 2
    lines = [f'.model lock_logic d_cosim simulation="{library}" delay={LOGIC_DELAY:.3g}',
             f".model to_logic adc_bridge in_low={half:.4f} in_high={half:.4f} rise_delay=1p fall_delay=1p",
             f".model from_logic dac_bridge out_low=0 out_high={vdd:.4f} out_undef=0 input_load=1e-15 "
             f"t_rise={LOGIC_EDGE:.3g} t_fall={LOGIC_EDGE:.3g}",
             f"vrst rst_src 0 pwl(0 0 {RESET_END - 20e-12:.6g} 0 {RESET_END:.6g} {{vdd}})",
             f"vload load_src 0 pwl(0 {{vdd}} {LOAD_END - 20e-12:.6g} {{vdd}} {LOAD_END:.6g} 0)"]
    lines += [tie(f"preset_src{bit}", level) for bit, level in enumerate(bits(preset, 6))]
    analog = {"ref_clk": "ref_clk", "early": "early", "rst_n": "rst_src", "load": "load_src"}
    analog |= {name: name for name in DETECTOR_INPUTS}
    analog |= {f"preset{bit}": f"preset_src{bit}" for bit in range(6)}
    lines.append(f"abridge_in [{' '.join(analog[name] for name in LOGIC_INPUTS)}] "
                 f"[{' '.join(name + '_d' for name in LOGIC_INPUTS)}] to_logic")

    # trim leaves the logic inverted and is put right by one transistor inverter a bit
    outputs = [f"~{name}_d" if name.startswith("trim") else f"{name}_d" for name in LOGIC_OUTPUTS]
    lines.append(f"alogic [{' '.join(name + '_d' for name in LOGIC_INPUTS)}] [{' '.join(outputs)}] lock_logic")
    lines.append(f"abridge_out [{' '.join(name + '_d' for name in LOGIC_OUTPUTS)}] "
                 f"[{' '.join(name + '_a' for name in LOGIC_OUTPUTS)}] from_logic")
    for bit in range(6):
        lines += [f"Nn_t{bit} t{bit} trim{bit}_a 0 0 nmos_rvt l=20n nfin=3 $ INVx1 size",
                  f"Np_t{bit} t{bit} trim{bit}_a vbench vbench pmos_rvt l=20n nfin=3 $ INVx1 size",
                  f"Cw_t{bit} t{bit} 0 {{cwire}}"]
    return lines


def core_deck(folder, band, vctrl, stop, hold_steps, pump_steps, inject=True, record=None, trim=TRIM,
              icp_range=ICP_RANGE, logic=None, stepped=False, gap=(), usage=False):
    nsel = (N - 12) // 2
    lines = [f"mdll closed loop, band {band}, vctrl {vctrl:.4f}"]
    lines += spice.prelude(cells(), folder) + levels()
    lines += [f".option method=trap {OPTIONS}",
              f"vcore vcore 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
              f"vbench vbench 0 pwl(0 0 {RAMP:.3g} {{vdd}})"]
    lines += reference(stop, stepped, gap)

    # fixed codes
    codes = dict(zip(["b0", "b1", "b2"], bits(band, 3)))
    if logic is None:
        codes |= dict(zip(TRIM_PINS, bits(trim, 6)))
    codes |= dict(zip(["n0", "n1", "n2"], bits(nsel, 3)))
    codes |= dict(zip(["i0", "i1"], bits(icp_range, 2)))
    codes |= {"p0": 0, "p1": 0, "inj_en": int(inject), "cp_en": 1}
    lines += [tie(net, level) for net, level in codes.items()]

    # timed controls
    lines += driven("hold", hold_steps)
    lines += driven("pfd_reset", pump_steps)

    if logic is not None:
        lines += logic_lines(logic, trim)

    lines += ["xcore ref_in b0 b1 b2 t0 t1 t2 t3 t4 t5 i0 i1 n0 n1 n2 inj_en cp_en pfd_reset p0 p1 hold",
              "+ early ring_div ref_clk clk_out phase_err vc_high vc_low ref_quiet vcore 0 mdll_core",
              "cclk clk_out 0 50f",
              "cload_early early 0 0.6f",
              "cload_div ring_div 0 0.6f",
              "cload_refclk ref_clk 0 0.6f"]
    lines += [f"cload_{name} {name} 0 0.6f" for name in DETECTOR_INPUTS]
    lines += [f".ic v(xcore.vctrl)={vctrl:.5f}", bias.ic_line(bias.start(folder), "xcore.xpbias"),
              f".tran {max_step():.3g} {stop:.6g} 0 {max_step():.3g} uic"]
    if record:
        vectors = recorded(logic is not None)
        lines += [".control", "run", f"wrdata {record} {' '.join(vectors)}"] + (["rusage all"] if usage else []) + [".endc"]
    return "\n".join(lines) + "\n.end\n"


def recorded(logic):
    """The vectors that a deck writes, in the order of its table's columns."""
    names = list(SIGNALS.values()) + (list(LOGIC_SIGNALS.values()) if logic else [])
    return [name if name.startswith("i(") else f"v({name})" for name in names]


def read(path, logic=False):
    return spice.read_table(path, list(SIGNALS) + (list(LOGIC_SIGNALS) if logic else []))


def free_deck(folder, band, vctrl, stop=FIRST_EDGE + TREF + 0.3e-9):
    """The core free running from vctrl, with the pump held and no injection; (name, deck)."""
    name = f"free_b{band}_{round(vctrl * 1e4)}"
    return name, core_deck(folder, band, vctrl, stop, [(0, 0)], [(0, 1)], inject=False, record=f"{name}.txt")


def free_running(folder, band, vctrl):
    """Ring frequency in the product's loading, free running over one reference period."""
    name, deck = free_deck(folder, band, vctrl)
    spice.run(deck, folder, name)
    table = read(spice.run_dir(folder, name) / f"{name}.txt")
    half = spice.corner()["vdd"] / 2
    edges = [time for time in clock.crossings(table["time"], table["fb"], half, "rise") if FIRST_EDGE <= time <= FIRST_EDGE + TREF]
    return clock.frequency(edges)


def refine(folder, band, vctrl, target):
    """Control voltage for the target frequency, from two free-running runs around vctrl."""
    low, high = vctrl - REFINE_SPAN, vctrl + REFINE_SPAN
    with ThreadPoolExecutor(max_workers=2) as pool:
        f_low, f_high = pool.map(lambda point: free_running(folder, band, point), (low, high))
    if f_high <= f_low:
        raise spice.SimulationError(f"band {band} does not tune upwards near {vctrl:.3f} V")
    return low + (target - f_low) * (high - low) / (f_high - f_low)


def start_vctrl(folder, band, vctrl, fast=START_FAST):
    """Control voltage near vctrl that runs the ring fast by `fast` over one reference period in the core.

    An answer between the two runs is an interpolation and is taken as it is. One outside
    them is an extrapolation, so the pair is run again around it.
    """
    target = N / (TREF - fast)
    for _ in range(3):
        centre, vctrl = vctrl, refine(folder, band, vctrl, target)
        if abs(vctrl - centre) <= REFINE_SPAN:
            return vctrl
    raise spice.SimulationError(f"band {band}: the start point moved on after three refinements")


def down_current_ua(state):
    """The pump's DN current at the chosen range, which acts first because the ring starts fast."""
    params = state.get("params") or {}
    return params.get(f"icp_dn_r{state['icp_range']}_ua", state.get("icp_dn_ua", state["icp_ua"]))


def calibrate(folder):
    """The model bench's block benches, fit and calibration at the corner."""
    from benches import model

    return model.calibrate(folder)


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def level(time, values, moment, half):
    return int(at(time, values, moment) > half)


def figures(path, vdd, icp_ua, cf_pf, logic=False):
    table = read(path, logic)
    half = vdd / 2
    time = np.asarray(table["time"])
    ref_edges = [edge for edge in clock.crossings(time, table["ref_q"], half, "rise") if edge > PUMP_ON]
    fb_edges = [edge for edge in clock.crossings(time, table["fb_q"], half, "rise") if edge > PUMP_ON]
    errors = clock.detector_errors(ref_edges, fb_edges)
    if len(errors) < SETTLE + WINDOW:
        raise ValueError(f"{len(errors)} detector comparisons, the lock window needs {SETTLE + WINDOW}")

    # lock window, the WINDOW reference periods that end at the cycle before the step
    start, end = ref_edges[SETTLE - 1], ref_edges[SETTLE + WINDOW - 1]
    out_edges = [edge for edge in clock.crossings(time, table["clk_out"], half, "rise") if start <= edge < end]
    period = 2 * TREF / N
    inside = (time >= start) & (time < end)
    power = -vdd * np.trapezoid(np.asarray(table["icore"])[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    # trim code a cycle, read at the pins just before each comparison
    codes = [sum(level(time, table[pin], edge - 0.2e-9, half) << bit for bit, pin in enumerate(TRIM_PINS))
             for edge in ref_edges]

    # early as the logic takes it, on the falling edge of ref_clk after each comparison
    falls = clock.crossings(time, table["ref_clk"], half, "fall")
    decisions, detector = [], []
    for edge in ref_edges[SETTLE:SETTLE + WINDOW]:
        following = [fall for fall in falls if fall > edge]
        if not following:
            raise ValueError(f"no ref_clk fall follows the comparison at {edge:.6g} s")
        decisions.append(level(time, table["early"], following[0], half))
        detector.append({name: level(time, table[name], following[0], half) for name in DETECTOR_INPUTS})

    # lock and lost as the logic drives them, read before every comparison of the deck
    held = {}
    if logic:
        locks = [level(time, table["lock"], edge - 0.2e-9, half) for edge in ref_edges]
        held["lock_first_cycle"] = locks.index(1) + 1 if 1 in locks else float("nan")
        held["lock_falls"] = sum(1 for before, after in zip(locks, locks[1:]) if before and not after)
        held["lost_seen"] = max(level(time, table["lost"], edge - 0.2e-9, half) for edge in ref_edges)
        if len(locks) >= STEP_CYCLE + AFTER:
            held["lock_at_step"] = locks[STEP_CYCLE - 1]
            held["lock_low_after_step"] = sum(1 - flag for flag in locks[STEP_CYCLE - 1:STEP_CYCLE + AFTER])

    # first pump step, against Icp e / Cf
    first = ref_edges[0]
    moved = at(time, table["vctrl"], first + 1e-9) - at(time, table["vctrl"], first - 0.1e-9)
    expected = icp_ua * 1e-6 * errors[0] / (cf_pf * 1e-12)

    # injected cycle and sampler inputs over the lock window, from the raw ring and reference
    ref_raw = [edge for edge in clock.crossings(time, table["ref"], half, "rise") if start <= edge < end]
    fb_raw = clock.crossings(time, table["fb"], half, "rise")
    mux_edges = clock.crossings(time, table["mux_out"], half, "rise")
    injection = {"inject_error_ps": float(np.mean(clock.inject_error(mux_edges, ref_raw, N))) * 1e12,
                 "sampler_offset_ps": float(np.mean(clock.sampler_offset(ref_raw, fb_raw))) * 1e12}

    return injection | held | {
        "phase_flags": sum(row["phase_err"] for row in detector),
        "window_flags": sum(row["vc_high"] or row["vc_low"] for row in detector),
        "errors": list(errors),
        "codes": codes,
        "ref_edges": ref_edges,
        "table": table,
        "lock_wander_ps": clock.lock_wander(errors[:SETTLE + WINDOW], WINDOW) * 1e12,
        "start_error_ps": clock.start_error(errors) * 1e12,
        "dj_pp_ps": clock.tie_pp(out_edges, period) * 1e12,
        "spur_dbc": clock.spur_dbc(out_edges, period, FREF),
        "power_mw": power * 1e3,
        "early_share_pct": 100 * sum(decisions) / len(decisions),
        "first_step_error_pct": 100 * (moved / expected - 1),
        "first_step_mv": moved * 1e3,
        "vctrl_lock_v": at(time, table["vctrl"], end - 0.1e-9),
    }


def deck_l(folder, band, vctrl, trim, icp_range, logic, stepped=False):
    """Deck L: settling and the lock window, and with stepped the +20 ps step and its response."""
    cycles = STEP_CYCLE + AFTER if stepped else SETTLE + WINDOW
    # past the ref_clk fall that takes the last compared decision
    stop = LAUNCH + (cycles + 0.6) * TREF + (STEP if stepped else 0.0)
    deck = core_deck(folder, band, vctrl, stop, [(0, 1), (RELEASE, 0)], [(0, 1), (PUMP_ON, 0)], record="deck_l.txt",
                     trim=trim, icp_range=icp_range, logic=logic, stepped=stepped, usage=True)
    spice.run(deck, folder, "deck_l")
    return spice.run_dir(folder, "deck_l") / "deck_l.txt"


def timepoints(log_path):
    """Transient time points from a run's rusage lines."""
    found = re.search(r"^Transient timepoints\s*=\s*(\d+)", Path(log_path).read_text(), re.M)
    if not found:
        raise ValueError(f"{log_path} gives no transient time points")
    return int(found[1])


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_roots(errors, stepped):
    """Second-order roots of the lock window and, with the step, of the response after it."""
    parts = [("root", errors[SETTLE:SETTLE + WINDOW])]
    if stepped:
        parts.append(("step_root", errors[STEP_CYCLE - 1:STEP_CYCLE + AFTER]))
    found = {}
    for name, part in parts:
        fitted = roots.second_order(part)
        found |= {f"{name}_slow": fitted["slow"], f"{name}_alt": fitted["alt"], f"{name}_imag": fitted["imag"],
                  f"{name}_fit_ps": roots.residual(part, fitted) * 1e12}
    return found


def deck_u(folder, band, vctrl, icp_range):
    stop = LAUNCH + (SETTLE + WINDOW + 0.25) * TREF
    deck = core_deck(folder, band, vctrl, stop, [(0, 1), (RELEASE, 0)], [(0, 1), (PUMP_ON, 0)], record="deck_u.txt",
                     trim=TRIM, icp_range=icp_range)
    spice.run(deck, folder, "deck_u")
    table = read(spice.run_dir(folder, "deck_u") / "deck_u.txt")
    half = spice.corner()["vdd"] / 2
    time = table["time"]
    ref_edges = [edge for edge in clock.crossings(time, table["ref_q"], half, "rise") if edge > PUMP_ON]
    fb_edges = [edge for edge in clock.crossings(time, table["fb_q"], half, "rise") if edge > PUMP_ON]
    errors = clock.detector_errors(ref_edges, fb_edges)
    start, end = ref_edges[-1 - WINDOW], ref_edges[-1]
    out_edges = [edge for edge in clock.crossings(time, table["clk_out"], half, "rise") if start <= edge < end]
    return errors, {"dj_pretrim_pp_ps": clock.tie_pp(out_edges, 2 * TREF / N) * 1e12,
                    "lock_wander_pretrim_ps": clock.lock_wander(errors, WINDOW) * 1e12}


def print_figures(values):
    for name, value in values.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
            print(f"{name} = {value:.6g}")


def print_cycles(errors, codes=None):
    for index, error in enumerate(errors):
        code = f"  trim {codes[index]:2d}" if codes else ""
        print(f"cycle {index + 1:3d}  detector error {error * 1e12:8.3f} ps{code}")


def main_u(folder, state):
    band, icp_range = state["band"], state["icp_range"]
    vctrl = start_vctrl(folder, band, state["vctrl"])
    errors, result = deck_u(folder, band, vctrl, icp_range)
    print_cycles(errors)
    print_figures(result)
    return 0


def slow_cycles(path, vdd):
    """Each comparison of a deck started slow: its fb_q edge if one falls within half a
    reference period, the UP and DN pulses that start in that span, and vctrl after it."""
    table = read(path, logic=True)
    half = vdd / 2
    time = np.asarray(table["time"])
    ref_edges = [edge for edge in clock.crossings(time, table["ref_q"], half, "rise") if edge > PUMP_ON]
    fb_edges = clock.crossings(time, table["fb_q"], half, "rise")
    pulses = {}
    for name in ("up", "dn"):
        rises = clock.crossings(time, table[name], half, "rise")
        falls = clock.crossings(time, table[name], half, "fall")
        pulses[name] = [(rise, min([fall for fall in falls if fall > rise], default=time[-1]) - rise) for rise in rises]
    cycles = []
    for edge in ref_edges:
        span = (edge - 0.5 * TREF, edge + 0.5 * TREF)
        paired = [fb for fb in fb_edges if span[0] <= fb < span[1]]
        row = {"ref": edge, "error": paired[0] - edge if len(paired) == 1 else None, "fb_edges": len(paired),
               "vctrl": at(time, table["vctrl"], min(edge + 0.5 * TREF, time[-1]))}
        for name in ("up", "dn"):
            row[name] = sum(width for start, width in pulses[name] if span[0] <= start < span[1])
        cycles.append(row)
    return cycles


def main_slow(folder, state, slow, logic):
    """Deck L's netlist started slow, settling SLOW_SETTLE comparisons; ends in lock or returns 1."""
    band, icp_range, trim = state["band"], state["icp_range"], state["trim"]
    vctrl = start_vctrl(folder, band, state["vctrl"], -slow)
    stop = LAUNCH + (SLOW_SETTLE + WINDOW + 0.6) * TREF
    deck = core_deck(folder, band, vctrl, stop, [(0, 1), (RELEASE, 0)], [(0, 1), (PUMP_ON, 0)], record="deck_slow.txt",
                     trim=trim, icp_range=icp_range, logic=logic)
    spice.run(deck, folder, "deck_slow")
    cycles = slow_cycles(spice.run_dir(folder, "deck_slow") / "deck_slow.txt", spice.corner()["vdd"])
    for index, row in enumerate(cycles):
        error = f"{row['error'] * 1e12:8.2f} ps" if row["error"] is not None else f"unpaired ({row['fb_edges']} fb_q)"
        print(f"cycle {index + 1:3d}  detector error {error:>18}  up {row['up'] * 1e12:8.1f} ps  "
              f"dn {row['dn'] * 1e12:8.1f} ps  vctrl {row['vctrl']:.4f} V")
    last = cycles[-WINDOW:]
    paired = len(cycles) >= SLOW_SETTLE + WINDOW and all(row["error"] is not None for row in last)
    wander = max(row["error"] for row in last) - min(row["error"] for row in last) if paired else float("nan")
    print(f"band = {band}")
    print(f"icp_range = {icp_range}")
    print(f"trim_code = {trim}")
    print(f"trim_logic_live = {int(logic is not None)}")
    print(f"slow_start_ps = {slow * 1e12:g}")
    print(f"vctrl_start_v = {vctrl:.5f}")
    print(f"comparisons = {len(cycles)}")
    print(f"unpaired_cycles = {sum(row['error'] is None for row in cycles)}")
    print_figures({"first_error_ps": cycles[0]["error"] * 1e12 if cycles and cycles[0]["error"] is not None else float("nan"),
                   "lock_wander_ps": wander * 1e12})
    locked = paired and wander <= LOCK_WANDER
    print(f"locked = {int(locked)}")
    return 0 if locked else 1


def comparison_edge(cycle):
    """Index of the ref_in edge that makes comparison CYCLE (counted from 1 after the launch)."""
    return 1 + PUMP_SETTLE + cycle


def gap_cycles(path, vdd, first, count):
    """Each reference period from the first comparison on, whether or not ref_in had its edge:
    the ref_q and fb_q edges in it, its UP and DN pulses, phase_err as the logic samples it on
    the fall of ref_clk, and lock, lost and vctrl at its end."""
    table = read(path, logic=True)
    half = vdd / 2
    time = np.asarray(table["time"])
    ref_edges = clock.crossings(time, table["ref_q"], half, "rise")
    fb_edges = clock.crossings(time, table["fb_q"], half, "rise")
    falls = clock.crossings(time, table["ref_clk"], half, "fall")
    pulses = {}
    for name in ("up", "dn"):
        rises = clock.crossings(time, table[name], half, "rise")
        ends = clock.crossings(time, table[name], half, "fall")
        pulses[name] = [(rise, min([end for end in ends if end > rise], default=time[-1]) - rise) for rise in rises]
    rows = []
    for index in range(count):
        nominal = first + index * TREF
        span = (nominal - 0.25 * TREF, nominal + 0.75 * TREF)
        if span[1] > time[-1]:
            break
        refs = [edge for edge in ref_edges if span[0] <= edge < span[1]]
        fbs = [edge for edge in fb_edges if span[0] <= edge < span[1]]
        sampled = [fall for fall in falls if span[0] <= fall < span[1]]
        row = {"refs": len(refs), "fbs": len(fbs),
               "error": fbs[0] - refs[0] if len(refs) == 1 and len(fbs) == 1 else None,
               "phase_err": level(time, table["phase_err"], sampled[0], half) if sampled else None,
               "lock": level(time, table["lock"], span[1] - 0.05e-9, half),
               "lost": level(time, table["lost"], span[1] - 0.05e-9, half),
               "vctrl": at(time, table["vctrl"], span[1] - 0.05e-9)}
        for name in ("up", "dn"):
            row[name] = sum(width for start, width in pulses[name] if span[0] <= start < span[1])
        rows.append(row)
    return rows


def main_gap(folder, state, cycle, edges, logic):
    """Deck L's netlist with ref_in edges removed from comparison CYCLE on; runs WINDOW + 4
    comparisons past the gap and returns 1 unless lock was high before the gap and has fallen
    by then."""
    band, icp_range, trim = state["band"], state["icp_range"], state["trim"]
    vctrl = start_vctrl(folder, band, state["vctrl"])
    gap = set(range(comparison_edge(cycle), comparison_edge(cycle) + edges))
    periods = cycle + edges + WINDOW + 4
    stop = LAUNCH + (periods + 0.6) * TREF
    deck = core_deck(folder, band, vctrl, stop, [(0, 1), (RELEASE, 0)], [(0, 1), (PUMP_ON, 0)], record="deck_gap.txt",
                     trim=trim, icp_range=icp_range, logic=logic, gap=gap)
    spice.run(deck, folder, "deck_gap")
    path = spice.run_dir(folder, "deck_gap") / "deck_gap.txt"

    # every period is timed from the first comparison, which the gap never falls on
    table = read(path, logic=True)
    half = spice.corner()["vdd"] / 2
    first = next(edge for edge in clock.crossings(table["time"], table["ref_q"], half, "rise") if edge > PUMP_ON)
    rows = gap_cycles(path, spice.corner()["vdd"], first, periods)
    for index, row in enumerate(rows):
        if row["error"] is not None:
            error = f"{row['error'] * 1e12:8.2f} ps"
        else:
            error = f"({row['refs']} ref_q, {row['fbs']} fb_q)"
        flag = "-" if row["phase_err"] is None else str(row["phase_err"])
        print(f"cycle {index + 1:3d}  detector error {error:>18}  up {row['up'] * 1e12:8.1f} ps  "
              f"dn {row['dn'] * 1e12:8.1f} ps  phase_err {flag}  lock {row['lock']}  lost {row['lost']}  "
              f"vctrl {row['vctrl']:.4f} V")

    verdict = gap_verdict(rows, cycle)
    print(f"band = {band}")
    print(f"icp_range = {icp_range}")
    print(f"trim_code = {trim}")
    print(f"vctrl_start_v = {vctrl:.5f}")
    print(f"gap_cycle = {cycle}")
    print(f"gap_edges = {edges}")
    print(f"lock_before_gap = {verdict['lock_before_gap']}")
    print_figures({name: verdict[name] for name in ("lock_first_cycle", "lock_fall_cycle", "lock_fall_after_gap")})
    print(f"lost_at_end = {rows[-1]['lost']}")
    print(f"lock_fell = {verdict['lock_fell']}")
    if not verdict["lock_before_gap"]:
        print(f"gap bench failed: lock was low before the gap at comparison {cycle}, so the gap tests nothing",
              file=sys.stderr)
    return 0 if verdict["passed"] else 1


def gap_verdict(rows, cycle):
    """The gap deck passes when lock was high in the comparison before the gap and fell within
    WINDOW comparisons of it. A lock that never rose would fall trivially, so it fails."""
    if len(rows) < cycle:
        raise ValueError(f"{len(rows)} periods read, the gap at comparison {cycle} needs more")
    locked = [index + 1 for index, row in enumerate(rows) if row["lock"]]
    before = int(bool(rows[cycle - 2]["lock"]))
    fall = next((index + 1 for index in range(cycle, len(rows)) if not rows[index]["lock"]), None)
    fell = int(fall is not None and fall - cycle <= WINDOW)
    return {"lock_before_gap": before, "lock_fell": fell, "passed": bool(before and fell),
            "lock_first_cycle": locked[0] if locked else float("nan"),
            "lock_fall_cycle": fall if fall is not None else float("nan"),
            "lock_fall_after_gap": fall - cycle if fall is not None else float("nan")}


def gap_spec(text):
    """CYCLE,EDGES: the first comparison whose reference edge is removed, and how many."""
    try:
        cycle, edges = (int(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CYCLE,EDGES") from None
    if cycle < 2 or edges < 1:
        raise argparse.ArgumentTypeError("the gap needs CYCLE of 2 or more and at least one edge")
    return cycle, edges


def start_state(text):
    """BAND,RANGE,TRIM,VCTRL given in place of the model's calibration."""
    try:
        band, icp_range, trim, vctrl = text.split(",")
        return {"band": int(band), "icp_range": int(icp_range), "trim": int(trim), "vctrl": float(vctrl)}
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not BAND,RANGE,TRIM,VCTRL") from None


def compare_step(folder, state, result, band, icp_range):
    """loop.step_error_pct: the detector's response to the step against the model's from the same state."""
    if state["params_path"] is None:
        raise ValueError("no loop model to compare with")
    from benches import model

    errors, codes = result["errors"], result["codes"]
    model_state = {"band": band, "vctrl": result["vctrl_lock_v"], "icp_range": icp_range,
                   "trim": codes[STEP_CYCLE - 1], "start_error_ps": step.settled_offset(errors, STEP_CYCLE - 1) * 1e12}
    predicted = model.step_run(spice.sub_folder(folder, "step"), state["params_path"], model_state,
                               STEP * 1e12, MODEL_STEP + 1 + AFTER, MODEL_STEP)
    for index, error in enumerate(predicted):
        print(f"model cycle {index + 1:3d}  detector error {error * 1e12:8.3f} ps")
    percent = step.step_error_pct(errors, predicted, STEP, transistor_index=STEP_CYCLE - 1, model_index=MODEL_STEP)
    return percent, step_roots(errors[STEP_CYCLE - 1:STEP_CYCLE + AFTER], predicted[MODEL_STEP:MODEL_STEP + 1 + AFTER])


def step_roots(transistors, model):
    """Roots after the step from deck L and from the model over the same comparisons, side by side."""
    found = {}
    for name, part in (("step_root", transistors), ("model_step_root", model)):
        fitted = roots.second_order(part)
        found |= {f"{name}_slow": fitted["slow"], f"{name}_alt": fitted["alt"], f"{name}_imag": fitted["imag"]}
    print(f"roots after the step, deck L {found['step_root_slow']:.3f} and {found['step_root_alt']:.3f}, "
          f"model {found['model_step_root_slow']:.3f} and {found['model_step_root_alt']:.3f}")
    return {name: value for name, value in found.items() if name.startswith("model_")}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop")
    parser.add_argument("--deck-u", action="store_true", help="trim held at mid-scale for dj_pretrim, no step")
    parser.add_argument("--step", action="store_true", help="deck L goes on with the +20 ps step and the model comparison")
    parser.add_argument("--slow", type=float, metavar="PS", help="start the ring PS slow instead of START_FAST fast, "
                        "with a longer settling than deck L's and no step")
    parser.add_argument("--gap", type=gap_spec, metavar="CYCLE,EDGES",
                        help="remove EDGES reference edges from comparison CYCLE on and run until lock falls")
    parser.add_argument("--start", type=start_state, metavar="BAND,RANGE,TRIM,VCTRL",
                        help="start from this state instead of the model's calibration (with --slow or --gap)")
    arguments = parser.parse_args()
    if arguments.start and arguments.slow is None and arguments.gap is None:
        parser.error("--start goes with --slow or --gap")

    folder = spice.run_folder("loop")
    try:
        state = arguments.start or calibrate(spice.sub_folder(folder, "model"))
        if arguments.deck_u:
            return main_u(folder, state)
        if arguments.slow is not None:
            logic = build_logic(spice.sub_folder(folder, "logic"), SLOW_SETTLE + 2 + PUMP_SETTLE)
            return main_slow(folder, state, arguments.slow * 1e-12, logic)
        if arguments.gap is not None:
            logic = build_logic(spice.sub_folder(folder, "logic"), LOGIC_SETTLE)
            return main_gap(folder, state, *arguments.gap, logic)
        band, icp_range, trim = state["band"], state["icp_range"], state["trim"]
        # the logic builds while the start point is refined
        with ThreadPoolExecutor(max_workers=1) as pool:
            logic_job = pool.submit(build_logic, spice.sub_folder(folder, "logic"), LOGIC_SETTLE)
            vctrl = start_vctrl(folder, band, state["vctrl"])
            logic = logic_job.result()
    except (spice.SimulationError, ValueError, LogicError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    stepped = arguments.step or stepped_corner()
    try:
        before = children_cpu()
        path = deck_l(folder, band, vctrl, trim, icp_range, logic, stepped)
        deck_cpu = children_cpu() - before
        points = timepoints(spice.run_dir(folder, "deck_l") / "deck_l.log")
        result = figures(path, spice.corner()["vdd"], down_current_ua(state), state["cf_pf"], logic is not None)
        found_roots = loop_roots(result["errors"], stepped)
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    point_ms = 1e3 * deck_cpu / points
    (folder / "point_cost.txt").write_text(f"deck_point_ms {point_ms:.3f} timepoints {points} cpu_s {deck_cpu:.1f}\n")

    errors, codes = result["errors"], result["codes"]
    print_cycles(errors, codes)
    moves = [(index + 1, codes[index - 1], codes[index]) for index in range(1, len(codes)) if codes[index] != codes[index - 1]]
    for cycle, before, after in moves:
        print(f"trim moves {before} -> {after} before cycle {cycle}")

    missing = []
    if stepped:
        try:
            result["step_error_pct"], model_roots = compare_step(folder, state, result, band, icp_range)
            found_roots |= model_roots
        except (spice.SimulationError, ValueError) as error:
            missing.append(f"step_error_pct: {error}")
    else:
        print(f"step_error_pct not measured: at {spice.corner()['name']} deck L stops after its lock window "
              "(the step runs there with --step, outside sign-off)", file=sys.stderr)

    print(f"band = {band}")
    print(f"icp_range = {icp_range}")
    print(f"trim_code = {trim}")
    print(f"trim_logic_live = {int(logic is not None)}")
    print(f"trim_moves = {len(moves)}")
    print(f"max_step_ps = {max_step() * 1e12:g}")
    print(f"vctrl_model_v = {state['vctrl']:.5f}")
    print(f"vctrl_start_v = {vctrl:.5f}")
    print_figures({name: result[name] for name in ("lock_wander_ps", "start_error_ps", "dj_pp_ps", "spur_dbc",
                                                   "power_mw", "step_error_pct", "inject_error_ps",
                                                   "sampler_offset_ps", "early_share_pct",
                                                   "first_step_error_pct", "first_step_mv", "vctrl_lock_v",
                                                   "phase_flags", "window_flags", "lock_first_cycle", "lock_falls",
                                                   "lost_seen", "lock_at_step", "lock_low_after_step")
                   if name in result})
    print_figures(found_roots | {"deck_cpu_s": deck_cpu, "deck_timepoints": points, "deck_point_ms": point_ms})
    # the block figures of the calibration, less the names that deck L's own figures take
    print_figures({name: value for name, value in state.items()
                   if name not in ("band", "vctrl", "icp_range", "trim") and name not in result
                   and name not in found_roots})
    for line in missing:
        print(f"loop bench figure not made, {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

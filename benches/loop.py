import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from analysis import clock, spice

FREF = 250e6
TREF = 1 / FREF
N = 20
TRIM = 32
ICP_RANGE = 2

# ref_in edges come every TREF from FIRST_EDGE; the ring is released in the low phase
# before the edge at LAUNCH, and the pump turns on before the next edge at LAUNCH + TREF
FIRST_EDGE = 1e-9
LAUNCH = FIRST_EDGE + TREF
RELEASE = LAUNCH - 0.375 * TREF
PUMP_ON = LAUNCH + 0.25 * TREF
CYCLES = 38
WINDOW = 16
MAX_STEP = 1e-12

# supplies ramp up from zero with uic, since the dynamic nodes of the TSPC stages give the
# operating point no solution to find, and its fallback loses the .ic on vctrl
RAMP = 0.5e-9
OPTIONS = "abstol=1e-10 vntol=1e-5"

# first detector error aimed at, with the ring fast; the pick is only as good as the
# local tuning curve, so aim well past the 20 ps that the run must show
START_FAST = 35e-12

BLOCKS = ["ref_buffer", "edge_mux", "delay_cell", "cap_bank", "ring_bias", "buffer_bias", "tap_buffer",
          "select_counter", "pfd", "charge_pump", "trim_dac", "loop_filter", "sampler", "divider", "output_buffer"]
KIT = ["DFFASRHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "AND2x2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R",
       "NAND2x1_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R"]
LEVELS = ["spice/ring.sp", "spice/mdll_core.sp"]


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


def core_deck(folder, band, vctrl, stop, hold_steps, pump_steps, inject=True, record=None, trim=TRIM):
    nsel = (N - 12) // 2
    lines = [f"mdll closed loop, band {band}, vctrl {vctrl:.4f}"]
    lines += spice.prelude(cells(), folder) + levels()
    lines += [f".option method=trap {OPTIONS}",
              f"vcore vcore 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
              f"vbench vbench 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
              f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})",
              "rref ref_src ref_in 200"]

    # fixed codes
    codes = dict(zip(["b0", "b1", "b2"], bits(band, 3)))
    codes |= dict(zip([f"t{index}" for index in range(6)], bits(trim, 6)))
    codes |= dict(zip(["n0", "n1", "n2"], bits(nsel, 3)))
    codes |= dict(zip(["i0", "i1"], bits(ICP_RANGE, 2)))
    codes |= {"p0": 0, "p1": 0, "inj_en": int(inject)}
    lines += [tie(net, level) for net, level in codes.items()]

    # timed controls
    lines += driven("hold", hold_steps)
    lines += driven("pfd_reset", [(time, 1 - level) for time, level in pump_steps])
    lines += driven("cp_en", pump_steps)

    lines += ["xcore ref_in b0 b1 b2 t0 t1 t2 t3 t4 t5 i0 i1 n0 n1 n2 inj_en cp_en pfd_reset p0 p1 hold",
              "+ early ring_div ref_clk clk_out vcore 0 mdll_core",
              "cclk clk_out 0 50f",
              "cload_early early 0 0.6f",
              "cload_div ring_div 0 0.6f",
              "cload_refclk ref_clk 0 0.6f",
              f".ic v(xcore.vctrl)={vctrl:.5f}",
              f".tran {MAX_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g} uic"]
    if record:
        lines += [".control", "run",
                  f"wrdata {record} v(xcore.ref_q) v(xcore.fb_q) v(clk_out) v(xcore.vctrl) i(vcore) v(xcore.fb)",
                  ".endc"]
    return "\n".join(lines) + "\n.end\n"


def free_running(folder, band, vctrl):
    """Ring frequency in the product's loading, free running over one reference period."""
    name = f"free_b{band}_{round(vctrl * 1e4)}"
    stop = FIRST_EDGE + TREF + 0.3e-9
    deck = core_deck(folder, band, vctrl, stop, [(0, 0)], [(0, 0)], inject=False, record=f"{name}.txt")
    spice.run(deck, folder, name)
    table = spice.read_table(Path(folder) / f"{name}.txt", ["ref_q", "fb_q", "clk_out", "vctrl", "icore", "fb"])
    half = spice.corner()["vdd"] / 2
    edges = [time for time in clock.crossings(table["time"], table["fb"], half, "rise") if FIRST_EDGE <= time <= FIRST_EDGE + TREF]
    return clock.frequency(edges)


def refine(folder, band, vctrl, target):
    """Control voltage for the target frequency, from two free-running runs around vctrl."""
    low, high = vctrl - 0.02, vctrl + 0.02
    f_low, f_high = free_running(folder, band, low), free_running(folder, band, high)
    if f_high <= f_low:
        raise spice.SimulationError(f"band {band} does not tune upwards near {vctrl:.3f} V")
    return low + (target - f_low) * (high - low) / (f_high - f_low)


def pick_start(folder, table):
    """Band and control voltage for N = 20, fast by START_FAST over the first reference cycle.

    The ring bench's stand-in loads differ from the core's, so the pick is refined in the core.
    A lock point in the outer fifth of the window, where K falls off, moves one band towards
    the middle, as the band search does.
    """
    from analysis import ring

    target = N / (TREF - START_FAST)
    band, vctrl = ring.pick(table, N * FREF, 0.0)
    vdd = spice.corner()["vdd"]
    bottom, top = 0.15, vdd - 0.15
    margin = 0.2 * (top - bottom)
    for _ in range(4):
        centre, vctrl = vctrl, refine(folder, band, vctrl, target)
        if vctrl < bottom + margin and band < max(table):
            band, vctrl = band + 1, 0.5 * (bottom + top)
        elif vctrl > top - margin and band > min(table):
            band, vctrl = band - 1, 0.5 * (bottom + top)
        elif abs(vctrl - centre) < 0.025:
            break
    return band, vctrl


def figures(path, vdd):
    table = spice.read_table(path, ["ref_q", "fb_q", "clk_out", "vctrl", "icore", "fb"])
    half = vdd / 2
    time = table["time"]
    ref_edges = [edge for edge in clock.crossings(time, table["ref_q"], half, "rise") if edge > PUMP_ON]
    fb_edges = [edge for edge in clock.crossings(time, table["fb_q"], half, "rise") if edge > PUMP_ON]
    errors = clock.detector_errors(ref_edges, fb_edges)
    end = ref_edges[-1]
    start = end - WINDOW * TREF
    out_edges = [edge for edge in clock.crossings(time, table["clk_out"], half, "rise") if start <= edge < end]
    period = 2 * TREF / N
    power = [-vdd * current for moment, current in zip(time, table["icore"]) if start <= moment < end]
    moments = [moment for moment in time if start <= moment < end]
    energy = sum(0.5 * (power[index] + power[index + 1]) * (moments[index + 1] - moments[index]) for index in range(len(power) - 1))
    return {
        "errors": errors,
        "lock_wander_ps": clock.lock_wander(errors, WINDOW) * 1e12,
        "start_error_ps": clock.start_error(errors) * 1e12,
        "dj_pp_ps": clock.tie_pp(out_edges, period) * 1e12,
        "spur_dbc": clock.spur_dbc(out_edges, period, FREF),
        "power_mw": energy / (moments[-1] - moments[0]) * 1e3,
        "vctrl_end": table["vctrl"][-1],
    }


def trim_code(pump):
    """The preset code that cancels the pump's static offset, from the pump bench at this corner."""
    code = TRIM - round(pump["pump_offset_ps"] / pump["trim_step_ps"])
    return min(63, max(0, code))


def deck_l(folder, band, vctrl, trim=TRIM, cycles=CYCLES):
    stop = LAUNCH + cycles * TREF + 0.25 * TREF
    deck = core_deck(folder, band, vctrl, stop, [(0, 1), (RELEASE, 0)], [(0, 0), (PUMP_ON, 1)], record="deck_l.txt", trim=trim)
    spice.run(deck, folder, "deck_l")
    return figures(Path(folder) / "deck_l.txt", spice.corner()["vdd"])


def main():
    from benches import pump_bench, ring as ring_bench, sampler_bench, select_counter_bench

    folder = spice.run_folder("loop")
    with ThreadPoolExecutor(max_workers=1) as background:
        pump = background.submit(pump_bench.measure, spice.sub_folder(folder, "pump"))
        counter = background.submit(select_counter_bench.measure, spice.sub_folder(folder, "counter"))
        sampler = background.submit(sampler_bench.measure, spice.sub_folder(folder, "sampler"))
        try:
            table = ring_bench.measure(spice.sub_folder(folder, "ring"))
            band, vctrl = pick_start(folder, table)
            trim = trim_code(pump.result())
            result = deck_l(folder, band, vctrl, trim)
            figures = pump.result() | counter.result() | sampler.result()
        except (spice.SimulationError, ValueError) as error:
            print(f"loop bench failed: {error}", file=sys.stderr)
            return 1

    print(f"band = {band}")
    print(f"trim_code = {trim}")
    print(f"vctrl_start_v = {vctrl:.5f}")
    for index, error in enumerate(result["errors"]):
        print(f"cycle {index + 1:3d}  detector error {error * 1e12:8.3f} ps")
    for name in ("lock_wander_ps", "start_error_ps", "dj_pp_ps", "spur_dbc", "power_mw"):
        print(f"{name} = {result[name]:.6g}")
    print(f"vctrl_end_v = {result['vctrl_end']:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

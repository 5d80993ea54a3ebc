import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from analysis import bias, clock, spice  # noqa: E402
from benches import loop  # noqa: E402

TREF = loop.TREF
N = loop.N
RAMP = 0.5e-9
RELEASE = 1.0e-9
LAUNCH = 2.0e-9
CYCLES = 3
SOURCE = 1e3

# near the lock point of band 1 at tt in the core
BAND = 1
VCTRL = 0.322

PROBES = {
    "ref": "xcore.ref", "fb": "xcore.fb", "sel": "xcore.sel", "mux_out": "xcore.mux_out",
    "ref_q": "xcore.ref_q", "fb_q": "xcore.fb_q", "c1": "xcore.xring.c1", "c2": "xcore.xring.c2",
    "rgb": "xcore.xring.xmux.rgb", "fgb": "xcore.xring.xmux.fgb",
    "refi": "xcore.xsampler.refi", "fbi": "xcore.xsampler.fbi", "vctrl": "xcore.vctrl",
}


def deck(folder, name, vctrl=VCTRL, band=BAND, cycles=CYCLES, extra=()):
    """The core with injection on, the pump held in the dump and vctrl held through SOURCE."""
    nsel = (N - 12) // 2
    stop = LAUNCH + cycles * TREF + 0.3e-9
    lines = [f"injected cycle, band {band}, vctrl {vctrl:.4f}"]
    lines += spice.prelude(loop.cells(), folder) + loop.levels()
    lines += [f".option method=trap {loop.OPTIONS}",
              f"vcore vcore 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
              f"vbench vbench 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
              f"vref ref_src 0 pulse(0 {{vdd}} {LAUNCH - 15e-12:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})",
              "rref ref_src ref_in 200",
              f"vhold_vctrl vctrl_src 0 {vctrl:.5f}",
              f"rhold_vctrl vctrl_src xcore.vctrl {SOURCE:g}"]

    # fixed codes
    codes = dict(zip(["b0", "b1", "b2"], loop.bits(band, 3)))
    codes |= dict(zip([f"t{index}" for index in range(6)], loop.bits(loop.TRIM, 6)))
    codes |= dict(zip(["n0", "n1", "n2"], loop.bits(nsel, 3)))
    codes |= dict(zip(["i0", "i1"], loop.bits(loop.ICP_RANGE, 2)))
    codes |= {"p0": 0, "p1": 0, "inj_en": 1, "cp_en": 1, "pfd_reset": 1}
    lines += [loop.tie(net, level) for net, level in codes.items()]
    lines += loop.driven("hold", [(0, 1), (RELEASE, 0)])

    lines += ["xcore ref_in b0 b1 b2 t0 t1 t2 t3 t4 t5 i0 i1 n0 n1 n2 inj_en cp_en pfd_reset p0 p1 hold",
              "+ early ring_div ref_clk clk_out phase_err vc_high vc_low ref_quiet vcore 0 mdll_core",
              "cclk clk_out 0 50f",
              "cload_early early 0 0.6f",
              "cload_div ring_div 0 0.6f",
              "cload_refclk ref_clk 0 0.6f",
              *extra,
              f".ic v(xcore.vctrl)={vctrl:.5f}", bias.ic_line(bias.start(folder), "xcore.xpbias"),
              f".tran {loop.MAX_STEP:.3g} {stop:.6g} 0 {loop.MAX_STEP:.3g} uic",
              ".control", "run",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for node in PROBES.values()),
              ".endc"]
    return "\n".join(lines) + "\n.end\n"


RING_PROBES = {
    "ref": "ref", "fb": "fb", "sel": "sel", "mux_out": "mux_out", "ref_q": "ref_q", "fb_q": "fb_q",
    "c1": "xring.c1", "c2": "xring.c2", "rgb": "xring.xmux.rgb", "fgb": "xring.xmux.fgb",
    "refi": "xsampler.refi", "fbi": "xsampler.fbi", "vctrl": "vctrl",
    "selb": "xring.xmux.selb", "seld": "xring.xmux.seld",
}

# a load on fb_q alone moves the qualifier skew; with the pfd held in reset nothing
# else may move
QUALIFIER_LOAD = ("cextra_fb_q xcore.fb_q 0 0.3f",)

# sel release times after the reference source edge, the first for the launch
SWEEP = [80e-12, 57e-12, 67e-12, 77e-12, 87e-12]

# sel rises this long before each reference edge, in the middle of the low phase of fb
SEL_RISE = 30e-12


def sel_drive(delays, period):
    """Input of the sel driver: sel high until launch, then one window a reference cycle."""
    steps = [(0, 0), (LAUNCH + delays[0], 1)]
    for cycle, delay in enumerate(delays[1:], 1):
        edge = LAUNCH + cycle * period
        steps += [(edge - SEL_RISE, 0), (edge + delay, 1)]
    return loop.driven("sel_drive", steps)


def ring_deck(folder, name, delays, vctrl=VCTRL, band=BAND, period=TREF, extra=()):
    """The ring with the core's loads, its sel made by a source, one release delay a cycle.

    The counter is clocked through a buffer of its own, as it will be once rebuilt, so that
    mux_out carries one constant gate and the mux is read without the count pattern. The
    reference period is set to N ring periods, which puts the ring at lock without a search.
    """
    nsel = (N - 12) // 2
    stop = LAUNCH + (len(delays) - 1) * period + 0.3e-9
    lines = [f"ring with timed sel, band {band}, vctrl {vctrl:.4f}"]
    lines += spice.prelude(loop.cells(), folder) + [f'.include "{spice.ROOT / "spice/ring.sp"}"']
    lines += [f".option method=trap {loop.OPTIONS}",
              f"vdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
              f"vbench vbench 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
              f"vref ref_src 0 pulse(0 {{vdd}} {LAUNCH - 15e-12:.6g} 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})",
              "rref ref_src ref_in 200",
              f"vhold_vctrl vctrl_src 0 {vctrl:.5f}",
              f"rhold_vctrl vctrl_src vctrl {SOURCE:g}",
              "cfilter vctrl 0 {2p*cfactor}"]
    codes = dict(zip(["b0", "b1", "b2"], loop.bits(band, 3)))
    codes |= dict(zip(["n0", "n1", "n2"], loop.bits(nsel, 3)))
    codes |= {"inj_en": 1, "pfd_reset": 1}
    lines += [loop.tie(net, level) for net, level in codes.items()]
    lines += loop.driven("hold", [(0, 1), (RELEASE, 0)])
    lines += sel_drive(delays, period)

    # sel driver as in the counter
    lines += ["Nsel_n sel sel_drive 0 0 nmos_lvt l=21n nfin=4",
              "Nsel_p sel sel_drive vdd vdd pmos_lvt l=21n nfin=4",
              "Cw_sel sel 0 {cwire}"]

    lines += ["xrefbuf ref_in ref ref_clk vdd 0 ref_buffer",
              "xring ref sel vctrl b0 b1 b2 mux_out fb tap vdd 0 ring",
              "Nclk1_n clk_mid mux_out 0 0 nmos_rvt l=21n nfin=2",
              "Nclk1_p clk_mid mux_out vdd vdd pmos_rvt l=21n nfin=2",
              "Nclk2_n clk clk_mid 0 0 nmos_rvt l=21n nfin=4",
              "Nclk2_p clk clk_mid vdd vdd pmos_rvt l=21n nfin=4",
              "Cw_clk_mid clk_mid 0 {cwire}",
              "Cw_clk clk 0 {cwire}",
              "xcount clk ref fb n0 n1 n2 hold inj_en sel_count ref_q fb_q ring_div vdd 0 select_counter",
              "xpfd ref_q fb_q ref_clk pfd_reset up upb dn dnb vdd 0 pfd",
              "xsampler ref fb early vdd 0 sampler",
              "xdiv tap div_q div_qb vdd 0 divider",
              "xout div_q clk_out vdd 0 output_buffer",
              "cclk clk_out 0 50f",
              "cload_early early 0 0.6f",
              "cload_div ring_div 0 0.6f",
              "cload_refclk ref_clk 0 0.6f",
              *extra,
              f".ic v(vctrl)={vctrl:.5f}",
              f".tran {loop.MAX_STEP:.3g} {stop:.6g} 0 {loop.MAX_STEP:.3g} uic",
              ".control", "run",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for node in RING_PROBES.values()),
              ".endc"]
    return "\n".join(lines) + "\n.end\n"


def simulate(folder, name, **options):
    spice.run(deck(folder, name, **options), folder, name)
    return spice.read_table(spice.run_dir(folder, name) / f"{name}.txt", list(PROBES))


def simulate_ring(folder, name, delays, **options):
    spice.run(ring_deck(folder, name, delays, **options), folder, name)
    return spice.read_table(spice.run_dir(folder, name) / f"{name}.txt", list(RING_PROBES))


def ring_period(folder, vctrl=VCTRL):
    """Own ring period (s) of the ring deck, from the cycle after the launch."""
    table = simulate_ring(folder, "period", SWEEP[:2], vctrl=vctrl)
    half = spice.corner()["vdd"] / 2
    rises = edges(table, "fb", half, "rise")
    own = rises[(rises > LAUNCH + 0.5e-9) & (rises < LAUNCH + TREF * (N - 2) / N)]
    if own.size < N // 2:
        raise ValueError(f"the ring deck gave {own.size} fb edges after the launch")
    return float(np.median(np.diff(own)))


def edges(table, name, level, edge):
    return clock.crossings(table["time"], table[name], level, edge)


def slews(table, name, vdd, moments):
    """20 to 80 % rise time (s) of the rising edge nearest each moment."""
    low = edges(table, name, 0.2 * vdd, "rise")
    high = edges(table, name, 0.8 * vdd, "rise")
    found = []
    for moment in moments:
        start = low[abs(low - moment).argmin()]
        found.append(high[high > start][0] - start)
    return found


def nearest(times, moments):
    return [times[abs(times - moment).argmin()] for moment in moments]


def readings(table, qualifiers=True, period=TREF):
    """Figures of the injected cycle, one value a reference cycle after the launch."""
    vdd = spice.corner()["vdd"]
    half = vdd / 2
    ref = edges(table, "ref", half, "rise")
    injections = ref[ref > LAUNCH + period / 2]
    ring = period / N

    mux_rise = edges(table, "mux_out", half, "rise")
    mux_fall = edges(table, "mux_out", half, "fall")
    fb_rise = edges(table, "fb", half, "rise")
    fb_fall = edges(table, "fb", half, "fall")
    fb_in = fb_rise[fb_rise > LAUNCH + ring / 2]

    # every own period before an injection must be whole, or the stimulus cut the ring short
    for injection in injections:
        own = fb_in[(fb_in > injection - period + ring) & (fb_in < injection + ring / 2)]
        periods = [b - a for a, b in zip(own[:-1], own[1:])]
        if max(periods) - min(periods) > 5e-12:
            raise ValueError(f"the ring periods before the injection at {injection:.6g} s span "
                             f"{(max(periods) - min(periods)) * 1e12:.1f} ps")

    offset = clock.sampler_offset(injections, fb_in)
    inner = clock.sampler_offset(nearest(edges(table, "refi", half, "rise"), injections),
                                 edges(table, "fbi", half, "rise"))
    at_mux = clock.inject_error(mux_rise, injections, N)
    at_fb = clock.inject_error(fb_in, injections, N, delay=ring / 2)

    # mux path delays, injected edge against the normal edges of the same cycle
    injected = nearest(mux_rise, injections + 0.3 * ring)
    ref_path = [edge - injection for edge, injection in zip(injected, injections)]
    fb_path = []
    for injection in injections:
        own = fb_rise[(fb_rise > injection - period + ring) & (fb_rise < injection - ring / 2)]
        fb_path.append(sum(mux_rise[mux_rise > edge][0] - edge for edge in own) / len(own))
    mismatch = [a - b for a, b in zip(ref_path, fb_path)]

    # the half periods at mux_out after the injected edge and in the cycles before it
    high_after = [mux_fall[mux_fall > edge][0] - edge for edge in injected]
    low_after = [mux_rise[mux_rise > fall][0] - fall for fall in (mux_fall[mux_fall > edge][0] for edge in injected)]
    high_normal, low_normal = [], []
    for edge in injected:
        rises = mux_rise[(mux_rise > edge - period + 1.5 * ring) & (mux_rise < edge - ring / 2)]
        highs = [mux_fall[mux_fall > rise][0] - rise for rise in rises]
        lows = [mux_rise[mux_rise > rise + ring / 4][0] - mux_fall[mux_fall > rise][0] for rise in rises]
        high_normal.append(sum(highs) / len(highs))
        low_normal.append(sum(lows) / len(lows))

    # dip on mux_out while sel falls
    time = table["time"]
    dips = []
    settled = edges(table, "mux_out", 0.9 * vdd, "rise")
    for edge in injected:
        start = settled[settled > edge][0]
        fall = fb_fall[fb_fall > edge][0]
        window = [value for moment, value in zip(time, table["mux_out"]) if start < moment < fall]
        dips.append(vdd - min(window))
    sel_fall = nearest(edges(table, "sel", half, "fall"), injections + 0.2 * ring)
    own_fb = nearest(fb_rise, injections)

    figures = {
        "sampler_offset": list(offset),
        "sampler_offset_inner": list(inner),
        "inject_error_mux": list(at_mux),
        "inject_error_fb": list(at_fb),
        "after_sampler": [a + b for a, b in zip(at_fb, offset)],
        "mux_ref_path": ref_path,
        "mux_fb_path": fb_path,
        "mux_mismatch": mismatch,
        "high_after": high_after,
        "high_normal": high_normal,
        "low_after": low_after,
        "low_normal": low_normal,
        "half_after": [a - b + c - d for a, b, c, d in zip(high_after, high_normal, low_after, low_normal)],
        "sel_after_edge": [s - e for s, e in zip(sel_fall, injected)],
        "fb_fall_after_sel": [fb_fall[fb_fall > s][0] - s for s in sel_fall],
        "mux_dip_v": dips,
        "ref_slew": slews(table, "ref", vdd, injections),
        "fb_slew": slews(table, "fb", vdd, own_fb),
    }
    if not qualifiers:
        return figures

    # pfd qualifiers
    ref_q = nearest(edges(table, "ref_q", half, "rise"), injections)
    fb_q = nearest(edges(table, "fb_q", half, "rise"), injections)
    ref_delay = [q - r for q, r in zip(ref_q, injections)]
    fb_delay = [q - f for q, f in zip(fb_q, own_fb)]
    return figures | {"qualifier_ref": ref_delay, "qualifier_fb": fb_delay,
                      "qualifier_skew": [f - r for f, r in zip(fb_delay, ref_delay)]}



def show(name, figures):
    for key, values in figures.items():
        scale = 1 if key.endswith("_v") else 1e12
        print(f"{name} {key:22s} " + " ".join(f"{value * scale:8.3f}" for value in values))


def mean(values):
    return sum(values) / len(values)


def main():
    folder = spice.run_folder("inject")
    try:
        core = readings(simulate(spice.sub_folder(folder, "core"), "core"))
        loaded = readings(simulate(spice.sub_folder(folder, "qualifier"), "qualifier", cycles=2, extra=QUALIFIER_LOAD))
        period = N * ring_period(spice.sub_folder(folder, "period"))
        sweep = readings(simulate_ring(spice.sub_folder(folder, "sweep"), "sweep", SWEEP, period=period),
                         qualifiers=False, period=period)
    except (spice.SimulationError, ValueError) as error:
        print(f"inject bench failed: {error}", file=sys.stderr)
        return 1

    show("core", core)
    show("qualifier", loaded)
    show("sweep", sweep)
    print(f"ring_deck_period_ps = {period / N * 1e12:.5g}")

    # the first injection follows the launch from hold, so the figures start at the second
    settled = {key: mean(values[1:]) for key, values in core.items()}
    ratio = settled["fb_slew"] / settled["ref_slew"] - 1
    print(f"inject_error_ps = {settled['inject_error_fb'] * 1e12:.4g}")
    print(f"sampler_offset_ps = {settled['sampler_offset'] * 1e12:.4g}")
    print(f"after_sampler_ps = {settled['after_sampler'] * 1e12:.4g}")
    # the ring deck has no count pattern on mux_out, so it gives the mux alone
    print(f"mux_mismatch_ps = {mean(sweep['mux_mismatch']) * 1e12:.4g}")
    print(f"mux_mismatch_core_ps = {settled['mux_mismatch'] * 1e12:.4g}")
    print(f"ref_slew_ps = {settled['ref_slew'] * 1e12:.4g}")
    print(f"fb_slew_ps = {settled['fb_slew'] * 1e12:.4g}")
    print(f"slew_mismatch_pct = {ratio * 100:.3g}")
    print(f"qualifier_skew_ps = {settled['qualifier_skew'] * 1e12:.4g}")
    print(f"sel_release_ps = {settled['sel_after_edge'] * 1e12:.4g}")
    print(f"sel_before_fb_fall_ps = {settled['fb_fall_after_sel'] * 1e12:.4g}")
    moved = {key: values[-1] - core[key][1] for key, values in loaded.items()}
    print(f"with {QUALIFIER_LOAD[0].split()[-1]} on fb_q: qualifier skew moves {moved['qualifier_skew'] * 1e12:+.3f} ps, "
          f"after_sampler {moved['after_sampler'] * 1e12:+.3f} ps, sampler offset {moved['sampler_offset'] * 1e12:+.3f} ps")
    for release, ahead, error in zip(sweep["sel_after_edge"], sweep["fb_fall_after_sel"], sweep["after_sampler"]):
        print(f"sel released {release * 1e12:5.1f} ps after the injected edge, {ahead * 1e12:5.1f} ps "
              f"before fb falls: after_sampler {error * 1e12:6.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())

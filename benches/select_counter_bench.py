"""Select counter testbench: counting, sel timing and PFD qualifiers behind the edge mux."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.spice import SimulationError, bench_main, corner, prelude, read_table, run, run_folder  # noqa: E402

CELLS = ["select_counter", "edge_mux", "INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
SIGNALS = ["clk", "ref", "fb", "sel", "ref_q", "fb_q", "ring_div"]
EDGE = 15e-12
FIRST = 0.2e-9
RAMP = 0.1e-9

# name, N, ring period, reference period, checked reference cycles
REF_PERIOD = 4e-9
REF_HIGH = 2e-9
FASTEST = 1 / 6e9
CASES = [
    ("n12_slow", 12, REF_PERIOD / (12 * 0.999), REF_PERIOD, 2),
    ("n20_fast", 20, REF_PERIOD / (20 * 1.005), REF_PERIOD, 2),
    ("n12_6ghz", 12, FASTEST, 12 * FASTEST * 0.999, 3),
    ("n20_6ghz", 20, FASTEST, 20 * FASTEST * 1.005, 2),
    ("n12_stall", 12, 1 / 3e9, 11.5 / 3e9 + 4e-9, 1),
]


def ring_edges(n, ring, period, cycles):
    """Rising and falling edge times of a ring restarted by every reference edge."""
    rising, falling = [], []
    for k in range(cycles):
        start = FIRST + k * period
        for j in range(1, n + 1):
            falling.append(start + (j - 0.5) * ring)
            rising.append(start + j * ring)
    return rising, falling


def pwl_inverted(rising, falling, vdd):
    """Source for a kit inverter whose output has the given edges."""
    points = []
    for time, level in sorted([(t, 0.0) for t in rising] + [(t, vdd) for t in falling]):
        points += [(time - EDGE / 2, vdd - level), (time + EDGE / 2, level)]
    points.insert(0, (0.0, points[0][1]))
    return " ".join(f"{t:.4e} {v:g}" for t, v in points)


def deck(case, folder):
    name, n, ring, period, cycles = case
    vdd = corner()["vdd"]
    total = cycles + 1
    stop = FIRST + total * period + 0.3e-9
    code = (n - 12) // 2
    bits = {f"n{i}": vdd * ((code >> i) & 1) for i in range(3)}
    rising, falling = ring_edges(n, ring, period, total + 1)
    release = FIRST + 0.75 * period
    # start from zero with uic and a supply ramp, because the operating point of the dynamic stages does not converge
    lines = [f"* select counter {name}", *prelude(CELLS, folder), ".option method=trap",
             f"Vdd vdd 0 pwl(0 0 {RAMP:.4e} {vdd})", "Vss vss 0 0",
             f"Vref refsrc 0 pulse({vdd} 0 {FIRST - EDGE / 2:.4e} {EDGE} {EDGE} {min(period / 2, REF_HIGH) - EDGE:.4e} {period:.4e})",
             f"Vfb fbsrc 0 pwl({pwl_inverted(rising, falling, vdd)})",
             "xrefdrv vss vdd refsrc ref INVx2_ASAP7_75t_R",
             "xfbdrv vss vdd fbsrc fb INVx2_ASAP7_75t_R",
             f"Vhold hold 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 20e-12:.4e} 0)",
             "Vinj inj_en 0 {vdd}",
             *[f"V{bit} {bit} 0 {level}" for bit, level in bits.items()],
             "xmux ref fb sel clk vdd vss edge_mux",
             "xdut clk ref fb n0 n1 n2 hold inj_en sel ref_q fb_q ring_div vdd vss select_counter",
             "xrefload vss vdd ref_q vss refload_qn DFFHQNx1_ASAP7_75t_R",
             "xfbload vss vdd fb_q vss fbload_qn DFFHQNx1_ASAP7_75t_R",
             "xdivload vss vdd vss ring_div divload_qn DFFHQNx1_ASAP7_75t_R",
             f".tran 0.5p {stop:.4e} 0 1p uic",
             ".control", "run",
             f"wrdata {name}.txt " + " ".join(f"v({s})" for s in SIGNALS),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time, wave, level, rising):
    found = []
    for i in range(1, len(time)):
        a, b = wave[i - 1], wave[i]
        if (a < level <= b) if rising else (a > level >= b):
            found.append(time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a))
    return found


def value_at(time, wave, at):
    for i in range(1, len(time)):
        if time[i] >= at:
            return wave[i - 1] + (wave[i] - wave[i - 1]) * (at - time[i - 1]) / (time[i] - time[i - 1])
    return wave[-1]


def between(times, start, end):
    return [t for t in times if start <= t < end]


def check(case, table, vdd):
    """Per-cycle checks of one run: (errors, sel delays, late margins, qualifier skews)."""
    name, n, ring, period, cycles = case
    time, half = table["time"], vdd / 2
    up = {s: crossings(time, table[s], half, True) for s in SIGNALS}
    down = {s: crossings(time, table[s], half, False) for s in SIGNALS}
    toggles = sorted(up["ring_div"] + down["ring_div"])
    errors, delays, margins, skews = 0, [], [], []
    for k in range(1, 1 + cycles):
        start = FIRST + k * period
        clk = between(up["clk"], start - ring / 2, start + period - ring / 2)
        if len(clk) != n:
            errors += 1
            continue
        injected, following = clk[0], between(up["clk"], start + period - ring / 2, start + period + ring)

        # sel released after the injected edge, before clk falls again
        fall = between(down["sel"], injected, injected + ring)
        fb_fall = between(down["fb"], injected, injected + ring)
        if len(fall) != 1 or not fb_fall:
            errors += 1
        else:
            delays.append(fall[0] - injected)
            margins.append(fb_fall[0] - fall[0])

        # sel set once, in the low phase after count N - 1
        rise = between(up["sel"], injected, following[0] if following else start + period + ring)
        if len(rise) != 1 or len(between(down["sel"], injected, rise[-1] if rise else injected)) != 1:
            errors += 1
        elif any(value_at(time, table[s], rise[0]) > half for s in ("clk", "fb", "ref")) or rise[0] < clk[-1]:
            errors += 1

        # one qualified edge of each before the next reference edge, however long the stall
        ref_q = between(up["ref_q"], start + ring / 2, start + period + ring / 2)
        fb_q = between(up["fb_q"], start + ring / 2, start + period + ring / 2)
        if len(ref_q) != 1 or len(fb_q) != 1:
            errors += 1
        else:
            ref_edge = between(up["ref"], ref_q[0] - 100e-12, ref_q[0])
            fb_edge = between(up["fb"], fb_q[0] - 100e-12, fb_q[0])
            if ref_edge and fb_edge:
                skews.append((ref_q[0] - ref_edge[-1]) - (fb_q[0] - fb_edge[-1]))
            else:
                errors += 1

        # ring_div toggles after counts 0 and N/2
        marks = clk + following[:1]
        if len(marks) <= n or len(between(toggles, start - ring / 2, marks[n])) != 2 \
                or len(between(toggles, marks[0], marks[1])) != 1 \
                or len(between(toggles, marks[n // 2], marks[n // 2 + 1])) != 1:
            errors += 1
    return errors, delays, margins, skews


def measure(folder):
    folder = Path(folder)
    vdd = corner()["vdd"]
    errors, delays, margins, skews = 0, [], [], []
    for case in CASES:
        run(deck(case, folder), folder, case[0])
        table = read_table(folder / f"{case[0]}.txt", SIGNALS)
        result = check(case, table, vdd)
        errors += result[0]
        delays += result[1]
        margins += result[2]
        skews += result[3]
    if not delays or not skews:
        raise SimulationError("no sel release or qualified edge was found")
    return {"sel_delay_ps": min(delays) * 1e12, "sel_late_margin_ps": min(margins) * 1e12,
            "qualifier_skew_ps": max(skews, key=abs) * 1e12, "count_errors": errors}


def main():
    folder = run_folder("select_counter")
    return bench_main(measure, folder, "select counter bench")


if __name__ == "__main__":
    sys.exit(main())

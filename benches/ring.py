import csv
import sys
from pathlib import Path

from analysis import ring, spice

KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R"]
CELLS = ["edge_mux", "delay_cell", "cap_bank", "ring_bias", "buffer_bias", "tap_buffer"] + KIT
BANDS = range(8)
STEPS = 5
SETTLE = 2e-9
EDGES = 6
MAX_STEP = 1e-12
STOP = 6e-9


def window(vdd):
    low, high = 0.15, vdd - 0.15
    return [round(low + (high - low) * i / (STEPS - 1), 6) for i in range(STEPS)]


def deck(folder):
    values = spice.corner()
    vdd = values["vdd"]
    half = vdd / 2
    lines = ["* ring oscillator: bands by control voltage", *spice.prelude(CELLS, folder)]
    lines.append(f'.include "{spice.ROOT / "spice" / "ring.sp"}"')
    lines += [
        "",
        "* supply ramp starts the ring from rest",
        "vsup vdd 0 pwl(0 0 100p {vdd})",
        "",
        "* ref and sel held low by kit inverters",
        "xref_drive 0 vdd vdd ref INVx1_ASAP7_75t_R",
        "xsel_drive 0 vdd vdd sel INVx1_ASAP7_75t_R",
        "",
        "* band bits, each from a kit inverter",
    ]
    for bit in range(3):
        lines += [f"vbit{bit} bitn{bit} 0 dc {vdd}",
                  f"xbit{bit} 0 vdd bitn{bit} b{bit} INVx1_ASAP7_75t_R"]
    lines += [
        "",
        "* control through the filter node resistance",
        "vset vset 0 dc 0.35",
        "rset vset vctrl 10k",
        "",
        "xring ref sel vctrl b0 b1 b2 mux_out fb tap vdd 0 ring",
        "",
        "* next stages",
        "xqualify 0 vdd fb vdd qualify NAND2x1_ASAP7_75t_R",
        "xsampler 0 vdd fb vdd sample NAND2x1_ASAP7_75t_R",
        "xdivider1 0 vdd tap divide1 INVx1_ASAP7_75t_R",
        "xdivider2 0 vdd tap divide2 INVx1_ASAP7_75t_R",
        "xcounter 0 vdd mux_out count INVx2_ASAP7_75t_R",
        "",
        ".save v(fb)",
        ".control",
    ]
    for band in BANDS:
        for step, vctrl in enumerate(window(vdd)):
            tag = f"{band}_{step}"
            lines += [f"alter vbit{bit} dc={0 if (band >> bit) & 1 else vdd}" for bit in range(3)]
            lines += [f"alter vset dc={vctrl}",
                      f"tran {MAX_STEP} {STOP} 0 {MAX_STEP}"]
            lines += [f"meas tran e{edge}_{tag} when v(fb)={half} td={SETTLE} rise={edge + 1}"
                      for edge in range(EDGES)]
            lines += [f"meas tran top_{tag} max v(fb) from={SETTLE}",
                      f"meas tran bottom_{tag} min v(fb) from={SETTLE}",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder):
    """Frequency table {band: [(vctrl, Hz), ...]} from one deck over every band and control step."""
    folder = Path(folder)
    found = spice.run(deck(folder), folder, "ring")
    vdd = spice.corner()["vdd"]
    table = {}
    for band in BANDS:
        table[band] = []
        for step, vctrl in enumerate(window(vdd)):
            tag = f"{band}_{step}"
            try:
                edges = [found[f"e{edge}_{tag}"] for edge in range(EDGES)]
                top, bottom = found[f"top_{tag}"], found[f"bottom_{tag}"]
            except KeyError as missing:
                raise spice.SimulationError(f"band {band} at {vctrl} V: measure {missing} missing") from None
            if top < 0.9 * vdd or bottom > 0.1 * vdd:
                raise spice.SimulationError(
                    f"band {band} at {vctrl} V: fb swings only {bottom:.3f} V to {top:.3f} V")
            periods = [b - a for a, b in zip(edges, edges[1:])]
            mean = sum(periods) / len(periods)
            if max(periods) - min(periods) > 0.02 * mean:
                raise spice.SimulationError(f"band {band} at {vctrl} V: periods not settled {periods}")
            table[band].append((vctrl, 1.0 / mean))
    return table


def main():
    folder = spice.run_folder("ring")
    try:
        table = measure(folder)
        figures = {"f_low_ghz": ring.f_low(table) / 1e9, "f_high_ghz": ring.f_high(table) / 1e9,
                   "overlap_min_pct": ring.overlap_pct(table),
                   "overlap_freq_min_pct": ring.overlap_frequency_pct(table)}
        for band in BANDS:
            figures[f"k_band{band}_per_v"] = ring.k_per_volt(table, band)
    except (spice.SimulationError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1
    with open(folder / "ring.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "f_ghz"])
        for band in BANDS:
            for vctrl, frequency in table[band]:
                writer.writerow([band, vctrl, f"{frequency / 1e9:.5f}"])
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

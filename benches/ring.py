import csv
import os
import sys
from pathlib import Path

from analysis import ring, spice

CELLS = ["edge_mux", "delay_cell", "cap_bank", "ring_bias", "buffer_bias", "tap_buffer", "divider"]
BANDS = range(8)
STEPS = 5
# At tt and ss every period that starts after 0.6 ns is within 0.2 ps of its settled value,
# on top of an alternation of up to 0.2 ps between even and odd periods, which an even count
# of periods cancels. The first crossing after SETTLE is not used, since meas placed one that
# fell within a time step of its td 0.6 ps early (band 4, step 1 at ff). Four periods read
# this way moved no frequency of the table by more than 0.04 % against five after 1.2 ns at
# any corner.
SETTLE = 0.6e-9
EDGES = 5
# 2 ps gives 50 steps a period up to 10 GHz (43 at the fastest point at ff, 11.6 GHz, whose row
# has a wide margin) and lengthens the period by about 0.1 % against 1 ps (doc/notes.rst, Time
# step of the transistor decks); the loop refines its start point in the core at its own step
MAX_STEP = 2e-12
# The slowest point, band 7 at the window bottom, runs first and to STOP, which holds its
# edges down to 0.45 GHz (0.47 GHz at ss, -40 C and 0.665 V). Every other point
# stops a spare period after its last edge could fall, reckoned from the period of a point that
# is slower by construction (the band above at the window bottom, or the step below in the same
# band). A point that breaks that order fails its measures and the bench.
STOP = 15e-9
SPARE_PERIODS = 1

# The ring's next stages in the core, device for device: the counter's clock gate and
# buffer on mux_out, its release gate on c1, its fb qualifier and the sampler's fb buffer
# on fb. The divider itself sits on tap. Control inputs stay at their idle levels.
LOADS = """.subckt ring_loads mux_out c1 fb vdd vss
Nkn1 clkn mux_out kn vss nmos_rvt l=21n nfin=2
Nkn2 kn vdd vss vss nmos_rvt l=21n nfin=2
Nkp1 clkn mux_out vdd vdd pmos_rvt l=21n nfin=1
Nkp2 clkn vdd vdd vdd pmos_rvt l=21n nfin=1
Nbn cclk clkn vss vss nmos_rvt l=21n nfin=2
Nbp cclk clkn vdd vdd pmos_rvt l=21n nfin=2
Nra ra c1 vdd vdd pmos_slvt l=21n nfin=3
Nrb selb clkn ra vdd pmos_slvt l=21n nfin=3
Nrd selb vdd vss vss nmos_rvt l=21n nfin=1
Nqf1 fb_qb fb qfs vss nmos_rvt l=21n nfin=2
Nqf2 qfs vss vss vss nmos_rvt l=21n nfin=2
Nqf3 fb_qb fb vdd vdd pmos_rvt l=21n nfin=2
Nqf4 fb_qb vss vdd vdd pmos_rvt l=21n nfin=2
Nsn fbb fb vss vss nmos_rvt l=21n nfin=2
Nsp fbb fb vdd vdd pmos_rvt l=21n nfin=2
Nsn2 fbi fbb vss vss nmos_rvt l=21n nfin=4
Nsp2 fbi fbb vdd vdd pmos_rvt l=21n nfin=4
Cw_clkn clkn vss {cwire}
Cw_kn kn vss {cwire}
Cw_cclk cclk vss {cwire}
Cw_ra ra vss {cwire}
Cw_selb selb vss {cwire}
Cw_fb_qb fb_qb vss {cwire}
Cw_qfs qfs vss {cwire}
Cw_fbb fbb vss {cwire}
Cw_fbi fbi vss {cwire}
.ends ring_loads"""


def control_steps():
    """Control steps a band: STEPS, or the run's control_steps parameter.

    Two steps read each band at the window's ends alone, which give the range and overlap
    figures of a monotonic band but no K.
    """
    text = os.environ.get("SIGNOFF_CONTROL_STEPS")
    if text is None:
        return STEPS
    try:
        steps = float(text)
    except ValueError:
        raise ValueError(f"control_steps {text!r} is not a number") from None
    if not 2 <= steps <= STEPS or steps != int(steps):
        raise ValueError(f"control_steps {text!r} is not a whole number from 2 to {STEPS}")
    return int(steps)


def window(vdd, steps=STEPS):
    low, high = 0.15, vdd - 0.15
    return [round(low + (high - low) * i / (steps - 1), 6) for i in range(steps)]


def deck(folder, steps=STEPS):
    values = spice.corner()
    vdd = values["vdd"]
    half = vdd / 2
    lines = ["* ring oscillator: bands by control voltage", *spice.prelude(CELLS, folder)]
    lines.append(f'.include "{spice.ROOT / "spice" / "ring.sp"}"')
    lines += [
        LOADS,
        "",
        "* supply ramp starts the ring from rest",
        "vsup vdd 0 pwl(0 0 100p {vdd})",
        "",
        "* ref and sel held low through the logic's source resistance",
        "vlow low 0 dc 0",
        "rref low ref 1k",
        "rsel low sel 1k",
        "",
        "* band bits",
    ]
    for bit in range(3):
        lines += [f"vbit{bit} bitsrc{bit} 0 dc 0",
                  f"rbit{bit} bitsrc{bit} b{bit} 1k"]
    lines += [
        "",
        "* control through the filter node resistance",
        "vset vset 0 dc 0.35",
        "rset vset vctrl 10k",
        "",
        "xring ref sel vctrl b0 b1 b2 mux_out c1 fb tap vdd 0 ring",
        "",
        "* next stages",
        "xloads mux_out c1 fb vdd 0 ring_loads",
        "xdivider tap divider_q divider_qb vdd 0 divider",
        "cdivider_q divider_q 0 0.5f",
        "",
        ".save v(fb)",
        ".control",
    ]
    for band in reversed(BANDS):
        for step, vctrl in enumerate(window(vdd, steps)):
            tag = f"{band}_{step}"
            lines += [f"alter vbit{bit} dc={vdd if (band >> bit) & 1 else 0}" for bit in range(3)]
            lines.append(f"alter vset dc={vctrl}")
            if band == BANDS[-1] and step == 0:
                lines.append(f"let finish = {STOP}")
            else:
                slower = "slower_band" if step == 0 else "slower_step"
                lines += [f"let finish = {SETTLE} + {EDGES + 1 + SPARE_PERIODS} * ${slower}",
                          f"if finish > {STOP}", f"let finish = {STOP}", "end"]
            lines.append(f"tran {MAX_STEP} $&finish 0 {MAX_STEP}")
            lines += [f"meas tran e{edge}_{tag} when v(fb)={half} td={SETTLE} rise={edge + 2}"
                      for edge in range(EDGES)]
            lines += [f"meas tran top_{tag} max v(fb) from={SETTLE}",
                      f"meas tran bottom_{tag} min v(fb) from={SETTLE}",
                      f"let period = (e{EDGES - 1}_{tag} - e0_{tag}) / {EDGES - 1}",
                      "set slower_step = $&period"]
            if step == 0:
                lines.append("set slower_band = $&period")
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, steps=STEPS):
    """Frequency table {band: [(vctrl, Hz), ...]} from one deck over every band and control step."""
    folder = Path(folder)
    found = spice.run(deck(folder, steps), folder, "ring")
    vdd = spice.corner()["vdd"]
    table = {}
    for band in BANDS:
        table[band] = []
        for step, vctrl in enumerate(window(vdd, steps)):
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
    spice.yield_to_loop()
    folder = spice.run_folder("ring")
    try:
        steps = control_steps()
        table = measure(folder, steps)
        figures = {"f_low_ghz": ring.f_low(table) / 1e9, "f_high_ghz": ring.f_high(table) / 1e9,
                   "overlap_min_pct": ring.overlap_pct(table),
                   "overlap_freq_min_pct": ring.overlap_frequency_pct(table)}
        if steps >= 3:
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

import argparse
import os
import sys
from pathlib import Path

from analysis import spice
from analysis.mismatch import vary

VARIED = ["tap_buffer", "divider", "output_buffer"]
CELLS = ["INVx1_ASAP7_75t_R", "buffer_bias"] + VARIED
SEEDS = range(1, 21)
# Only clk_out's first period is off (411 ps at ss, 403 ps at ff with seed 9). Two periods
# from 0.6 ns gave every seed's duty within 0.001 % of four periods from 1.2 ns at tt, ss and ff.
SETTLE_PS = 600
PERIODS = 2


def netlist_lines(folder, seed):
    """The prelude, with the three varied cells replaced by a copy drawn from the seed."""
    lines = spice.prelude(CELLS, folder)
    if seed is None:
        return lines
    if spice.signoff_mode():
        source = Path(os.environ["SIGNOFF_NETLIST"])
        keep = [line for line in lines if str(source) not in line]
        text = source.read_text()
    else:
        paths = [spice.ROOT / "spice" / f"{cell}.sp" for cell in VARIED]
        keep = [line for line in lines if not any(str(path) in line for path in paths)]
        text = "\n".join(path.read_text() for path in paths)
    varied = Path(folder).resolve() / f"varied_{seed}.sp"
    varied.write_text(vary(text, seed, cells=VARIED))
    return keep + [f'.include "{varied}"']


def deck(folder, seed, tap_ghz):
    period_ps = 1e3 / tap_ghz
    stop_ps = SETTLE_PS + (PERIODS + 1.5) * 2 * period_ps
    lines = ["* divider and output buffer duty cycle"] + netlist_lines(folder, seed)
    lines += [
        "vdd vdd 0 {vdd}",
        "vctrl vctrl 0 {vdd/2}",
        f"vclk source 0 pulse(0 {{vdd}} 0 15p 15p {period_ps / 2 - 15:.3f}p {period_ps:.3f}p)",
        "",
        "* ring tap as the divider sees it",
        "xdrive 0 vdd source tap_in INVx1_ASAP7_75t_R",
        "Cw_tap_in tap_in 0 {cwire}",
        "xbias vctrl vleak vdd 0 buffer_bias",
        "xtap tap_in tap vleak vdd 0 tap_buffer",
        "",
        "* divider with the second tap load",
        "xdiv tap q qb vdd 0 divider",
        "xload tap load_q load_qb vdd 0 divider",
        "xout q clk_out vdd 0 output_buffer",
        "Cload clk_out 0 50f",
        "",
        "* start from zero (uic), because the operating point of the dynamic divider nodes can fail to converge at ff",
        f".tran 0.5p {stop_ps:.0f}p 0 0.5p uic",
    ]
    for k in range(1, PERIODS + 2):
        lines.append(f".meas tran rise{k} when v(clk_out)='vdd/2' rise={k} td={SETTLE_PS}p")
        lines.append(f".meas tran fall{k} when v(clk_out)='vdd/2' fall={k} td={SETTLE_PS}p")
    return "\n".join(lines) + "\n.end\n"


def duty(found, tap_ghz):
    """Mean duty over the measured periods; any period that is not two tap cycles raises."""
    rises = sorted(found[f"rise{k}"] for k in range(1, PERIODS + 2))
    falls = sorted(found[f"fall{k}"] for k in range(1, PERIODS + 2))
    high = total = 0.0
    for start, end in zip(rises, rises[1:]):
        inside = [time for time in falls if start < time < end]
        if len(inside) != 1 or abs((end - start) * tap_ghz * 1e9 - 2) > 0.02:
            raise spice.SimulationError(f"clk_out is not the tap divided by two near {start * 1e9:.3f} ns")
        high += inside[0] - start
        total += end - start
    return 100 * high / total


def measure(folder, seed, tap_ghz):
    name = "duty_nominal" if seed is None else f"duty_seed{seed}"
    return duty(spice.run(deck(folder, seed, tap_ghz), folder, name), tap_ghz)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tap-ghz", type=float, default=5.0)
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    arguments = parser.parse_args()
    spice.yield_to_loop()
    folder = spice.run_folder("divider")

    try:
        nominal = measure(folder, None, arguments.tap_ghz)
        results = [nominal]
        for seed in SEEDS[:arguments.seeds]:
            results.append(measure(folder, seed, arguments.tap_ghz))
            print(f"seed {seed}: duty {results[-1]:.3f} %", file=sys.stderr)
    except spice.SimulationError as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    print(f"duty_nominal_pct = {nominal:.4f}")
    print(f"duty_min_pct = {min(results):.4f}")
    print(f"duty_max_pct = {max(results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

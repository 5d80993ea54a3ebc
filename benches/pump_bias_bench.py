"""Testbench for pump_bias at one corner: start from rest and the settled reference current."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import bias  # noqa: E402
from analysis.spice import (ROOT, SimulationError, bench_main, corner, prelude, read_table, run,  # noqa: E402
                            run_dir, run_folder, signoff_mode)

DECK = ROOT / "benches" / "pump_bias.sp"
SIGNALS = ["current", "ctl", "x"]
STOP = 2e-6
# a cycle's mean current counts as settled within this share of the final mean, which must
# hold over the last quarter of the run at least, so that a slow drift is not read as settled
SETTLED = 0.01
FINAL_CYCLES = 5
SETTLED_SHARE = 0.25


def deck(folder, stop=STOP):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    stimulus = Path(folder) / "stimulus.sp"
    stimulus.write_text("\n".join(bias.clock_lines("clk", stop) + bias.mark_lines(stop)) + "\n")

    def include(match):
        if match[1] == "stimulus.sp":
            return f'.include "{stimulus.resolve()}"'
        return "" if signoff_mode() else f'.include "{(DECK.parent / match[1]).resolve()}"'

    body = re.sub(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$', include, body)
    parameters = {"stop": stop, "max_step": bias.MAX_STEP}
    lines = [title] + prelude([], folder) + [f".param {name}={value:.6g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n" + body


def cycle_means(time, values, first=bias.FIRST_RISE, period=bias.PERIOD):
    """(start, mean) of each whole clock cycle from the first rise."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    means = []
    start = first
    while start + period <= time[-1] + 1e-15:
        inside = (time >= start - 1e-15) & (time <= start + period + 1e-15)
        if np.count_nonzero(inside) < 2:
            raise SimulationError(f"no samples in the cycle from {start * 1e9:.1f} ns")
        means.append((start, float(np.trapezoid(values[inside], time[inside]) / period)))
        start += period
    if len(means) < 2 * FINAL_CYCLES:
        raise SimulationError(f"the run holds {len(means)} cycles, too few to settle")
    return means


def figures(table):
    means = cycle_means(table["time"], table["current"])
    final = float(np.mean([mean for _, mean in means[-FINAL_CYCLES:]]))
    if final <= 0:
        raise SimulationError(f"pump_bias settled with no current ({final:.3g} A)")
    outside = [start for start, mean in means if abs(mean / final - 1) > SETTLED]
    if outside and outside[-1] >= means[int(len(means) * (1 - SETTLED_SHARE))][0]:
        raise SimulationError(f"pump_bias has not settled within {SETTLED:.0%} by the end of the run")
    settle = (outside[-1] + bias.PERIOD if outside else means[0][0]) - bias.FIRST_RISE
    time = np.asarray(table["time"], float)
    last = time >= means[-1][0]
    current = np.asarray(table["current"], float)[last]
    return {"bias_current_ua": final * 1e6,
            "bias_settle_ns": settle * 1e9,
            "bias_ripple_pct": float(np.ptp(current) / final * 100),
            "bias_ctl_v": float(np.asarray(table["ctl"])[-1])}


def measure(folder, stop=STOP):
    folder = Path(folder)
    run(deck(folder, stop), folder, "pump_bias")
    return figures(read_table(run_dir(folder, "pump_bias") / "pump_bias.txt", SIGNALS))


def main():
    values = corner()
    folder = run_folder("pump_bias")
    print(f"pump_bias at {values['name'] or 'signoff'}", file=sys.stderr)
    return bench_main(measure, folder, "pump bias bench")


if __name__ == "__main__":
    sys.exit(main())

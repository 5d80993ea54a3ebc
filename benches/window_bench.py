"""Window comparator testbench: trip points against the loop filter's preset taps at one corner."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.mismatch import vary  # noqa: E402
from analysis.spice import (ROOT, SimulationError, bench_main, corner, prelude, read_table, run,  # noqa: E402
                            run_dir, run_folder, signoff_mode)

DECK = ROOT / "benches" / "window_comparator.sp"
SIGNALS = ["vctrl", "vc_high", "vc_low", "supply", "sweep", "top_tap", "bottom_tap"]

# 5 mV/us with a 1 ns step resolves 5 uV on vctrl. Trap needs the short step: at 5 ns the nodes
# beside the ladder's triode replicas rang from step to step, and the release of vc_high then
# stopped the run (time step too small).
RATE = 5e3
MAX_STEP = 1e-9
HOLD = 20e-6
# the ramp ends lie 50 mV inside the rails, beyond both presets at every corner
END_MARGIN = 0.05

# leakage as the pump's static phase offset: one reference period at the nominal pump current
REF_PERIOD = 4e-9
PUMP_CURRENT = 38e-6

# a preset tap counts as settled when it moves less than this over the run
TAP_SETTLED = 1e-4


def deck(folder, values, rate=RATE, seed=None):
    """The bench deck under its own title, after the models and with the ramp's parameters.

    With a seed the comparator's devices carry threshold offsets drawn from it.
    """
    text = DECK.read_text()
    title, body = text.split("\n", 1)

    # Under signoff the netlist holds the blocks, so the deck's own copies are dropped, as
    # signoff drops them from a deck bench.
    def include(match):
        return "" if signoff_mode() else f'.include "{(DECK.parent / match[1]).resolve()}"'

    body = re.sub(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$', include, body)
    vdd = values["vdd"]
    parameters = {"vmid": vdd / 2, "vtop": vdd - END_MARGIN, "vbottom": END_MARGIN, "rate": rate,
                  "hold": HOLD, "max_step": MAX_STEP}
    lines = [title] + prelude([], folder) + [f".param {name}={value:.6g}" for name, value in parameters.items()]
    text = "\n".join(lines) + "\n" + body
    if seed is None:
        return text
    source = Path(os.environ["SIGNOFF_NETLIST"]) if signoff_mode() else ROOT / "spice" / "window_comparator.sp"
    varied = Path(folder).resolve() / f"varied_{seed}.sp"
    varied.write_text(vary(source.read_text(), seed, cells=["window_comparator"]))
    if f'"{source.resolve()}"' not in text:
        raise SimulationError(f"the deck does not include {source}")
    return text.replace(f'"{source.resolve()}"', f'"{varied}"')


def crossings(time, values, level):
    """Times at which values cross level, each with +1 for a rise and -1 for a fall."""
    values = np.asarray(values) - level
    found = []
    for index in np.flatnonzero(np.signbit(values[:-1]) != np.signbit(values[1:])):
        share = values[index] / (values[index] - values[index + 1])
        found.append((time[index] + share * (time[index + 1] - time[index]), 1 if values[index] < 0 else -1))
    return found


def trips(table, level):
    """vctrl at every switch of both outputs, checked against the one pattern the ramp allows."""
    time = np.asarray(table["time"])
    vctrl = np.asarray(table["vctrl"])
    slope = np.gradient(vctrl, time)
    found = {}
    expected = {"vc_high": [(1, 1), (-1, -1)], "vc_low": [(1, -1), (-1, 1)]}
    for output, pattern in expected.items():
        switches = crossings(time, table[output], level)
        seen = [(direction, int(np.sign(np.interp(when, time, slope)))) for when, direction in switches]
        if seen != pattern:
            raise SimulationError(f"{output} switched {len(switches)} times as {seen}, not once each way")
        found[output] = [float(np.interp(when, time, vctrl)) for when, _ in switches]
    return found


def hold_average(table, name, start, stop):
    """Time-weighted mean of a column over the second half of a hold."""
    time = np.asarray(table["time"])
    inside = (time >= (start + stop) / 2) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples of {name} between {start:.3g} and {stop:.3g} s")
    values = np.asarray(table[name])[inside]
    return float(np.trapezoid(values, time[inside]) / (time[inside][-1] - time[inside][0]))


def holds(vdd, rate=RATE):
    """Start, end and vctrl of each hold in the ramp schedule of the deck."""
    vmid, vtop, vbottom = vdd / 2, vdd - END_MARGIN, END_MARGIN
    rise = HOLD
    top = rise + (vtop - vmid) / rate
    bottom = top + HOLD + (vtop - vbottom) / rate
    mid = bottom + HOLD + (vmid - vbottom) / rate
    return [(0.0, rise, vmid), (top, top + HOLD, vtop), (bottom, bottom + HOLD, vbottom), (mid, mid + HOLD, vmid)]


def levels(table, vdd, rate=RATE):
    """Check that both outputs sit at their logic levels in every hold."""
    wanted = [(0, 0), (1, 0), (0, 1), (0, 0)]
    for (start, stop, vctrl), state in zip(holds(vdd, rate), wanted):
        for output, high in zip(("vc_high", "vc_low"), state):
            level = hold_average(table, output, start, stop)
            if (level < 0.9 * vdd) if high else (level > 0.1 * vdd):
                raise SimulationError(f"{output} reads {level:.3f} V with vctrl held at {vctrl:.3f} V")


def figures(table, vdd, rate=RATE):
    found = trips(table, vdd / 2)
    levels(table, vdd, rate)
    high_set, high_clear = found["vc_high"]
    low_set, low_clear = found["vc_low"]

    taps = {}
    time = np.asarray(table["time"])
    for name in ("top_tap", "bottom_tap"):
        values = np.asarray(table[name])
        drift = np.ptp(values[time >= HOLD / 2])
        if drift > TAP_SETTLED:
            raise SimulationError(f"the loop filter's {name} moves {drift * 1e3:.2f} mV during the run")
        taps[name] = float(values[-1])

    supply = leak = 0.0
    for start, stop, _ in holds(vdd, rate):
        supply = max(supply, -hold_average(table, "supply", start, stop))
        leak = max(leak, abs(hold_average(table, "sweep", start, stop)))

    return {"window_high_v": high_set,
            "window_low_v": low_set,
            "window_hysteresis_mv": min(high_set - high_clear, low_clear - low_set) * 1e3,
            "window_power_uw": supply * vdd * 1e6,
            "window_leak_offset_ps": leak * REF_PERIOD / PUMP_CURRENT * 1e12,
            "window_top_tap_v": taps["top_tap"],
            "window_bottom_tap_v": taps["bottom_tap"],
            "window_high_error_mv": (high_set - taps["top_tap"]) * 1e3,
            "window_low_error_mv": (low_set - taps["bottom_tap"]) * 1e3,
            "window_hysteresis_high_mv": (high_set - high_clear) * 1e3,
            "window_hysteresis_low_mv": (low_clear - low_set) * 1e3,
            "window_leak_pa": leak * 1e12}


def measure(folder, rate=RATE, seed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = corner()
    name = "window" if seed is None else f"window_seed{seed}"
    run(deck(folder, values, rate, seed), folder, name)
    table = read_table(run_dir(folder, name) / "window.txt", SIGNALS)
    return figures(table, values["vdd"], rate)


def measure_seeds(folder, rate=RATE, seeds=0):
    """The nominal figures, and with seeds the worst trip errors over seeds 1 to seeds."""
    figures = measure(folder, rate)
    errors = {"high": [], "low": []}
    for seed in range(1, seeds + 1):
        varied = measure(folder, rate, seed)
        print(f"seed {seed}: vc_high {varied['window_high_error_mv']:+.2f} mV, "
              f"vc_low {varied['window_low_error_mv']:+.2f} mV", file=sys.stderr)
        errors["high"].append(varied["window_high_error_mv"])
        errors["low"].append(varied["window_low_error_mv"])
    if seeds:
        for side, values in errors.items():
            figures[f"window_{side}_error_worst_mv"] = max(values, key=abs)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rate-mv-per-us", type=float, default=RATE / 1e3)
    parser.add_argument("--seeds", type=int, default=0)
    arguments = parser.parse_args()
    folder = run_folder("window")
    rate = arguments.rate_mv_per_us * 1e3
    return bench_main(lambda path: measure_seeds(path, rate, arguments.seeds), folder, "window bench")


if __name__ == "__main__":
    sys.exit(main())

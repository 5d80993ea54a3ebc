import argparse
import csv
import sys
from pathlib import Path

from analysis import clock, spice

FREF = 250e6


def tuning_curves(ring_folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    path = Path(ring_folder) / "ring.csv"
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing: run the ring bench first")
    bands = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            bands.setdefault(int(row["band"]), []).append((float(row["vctrl"]), float(row["f_ghz"])))
    if not bands:
        raise spice.SimulationError(f"{path} holds no points")
    figure, axes = plot.subplots(figsize=(5, 3.6), dpi=100)
    for band in sorted(bands):
        points = sorted(bands[band])
        axes.plot([v for v, _ in points], [f for _, f in points], marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(3.0, 5.0, color="0.92", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Ring tuning curves (schematic, ring bench at tt)", fontsize=10)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(out) / "tuning_curves.png")
    plot.close(figure)


def lock_transient(loop_folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    from benches import loop

    table = loop.read(spice.run_dir(loop_folder, "deck_l") / "deck_l.txt", logic=True)
    half = max(table["ref_q"]) / 2
    ref_edges = clock.crossings(table["time"], table["ref_q"], half, "rise")
    fb_edges = clock.crossings(table["time"], table["fb_q"], half, "rise")
    ref_edges = [edge for edge in ref_edges if edge > loop.PUMP_ON]
    errors = clock.detector_errors(ref_edges, [edge for edge in fb_edges if edge > loop.PUMP_ON])

    figure, (top, bottom) = plot.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    step = max(1, len(table["time"]) // 4000)
    top.plot([t * 1e9 for t in table["time"][::step]], table["vctrl"][::step], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    times = [edge * 1e9 for edge in ref_edges][:len(errors)]
    bottom.plot(times, [error * 1e12 for error in errors], marker=".", linewidth=0.8)
    if len(ref_edges) >= loop.SETTLE + loop.WINDOW:
        for axis in (top, bottom):
            axis.axvspan(ref_edges[loop.SETTLE - 1] * 1e9, ref_edges[loop.SETTLE + loop.WINDOW - 1] * 1e9,
                         color="0.9", zorder=0)
    bottom.axhline(0, color="0.5", linewidth=0.6)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.grid(alpha=0.3)
    top.set_title("Deck L at tt, lock window shaded (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(Path(out) / "lock_transient.png")
    plot.close(figure)


def model_lock(model_folder, out):
    """Band search, pull-in, trim and lock of the loop model from its trace."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    from benches import model

    rows = model.read_trace(Path(model_folder) / "lock.csv")
    locked = [row["time_us"] for row in rows if row["lock"] == 1]
    if not locked:
        raise spice.SimulationError(f"the model trace in {model_folder} never locks")
    rows = [row for row in rows if row["time_us"] <= 1.5 * locked[0]]
    time = [row["time_us"] for row in rows]
    figure, axes = plot.subplots(4, 1, figsize=(5, 4.6), dpi=100, sharex=True,
                                 gridspec_kw={"height_ratios": [2.2, 1, 1, 0.6]})
    axes[0].plot(time, [row["vctrl"] for row in rows], linewidth=0.8)
    axes[0].set_ylabel("vctrl (V)")
    for axis, key, label in ((axes[1], "band", "band"), (axes[2], "trim", "trim"), (axes[3], "lock", "lock")):
        axis.step(time, [row[key] for row in rows], where="post", linewidth=0.8)
        axis.set_ylabel(label)
    axes[3].set_yticks([0, 1])
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title("Lock from reset (loop model with the real logic, tt)", fontsize=10)
    figure.tight_layout()
    figure.savefig(Path(out) / "model_lock.png")
    plot.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ring", required=True)
    parser.add_argument("--loop")
    parser.add_argument("--model")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()
    Path(options.out).mkdir(parents=True, exist_ok=True)
    try:
        tuning_curves(options.ring, options.out)
        if options.loop:
            lock_transient(options.loop, options.out)
        if options.model:
            model_lock(options.model, options.out)
    except (spice.SimulationError, ValueError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

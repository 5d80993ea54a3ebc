import argparse
import csv
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from analysis import clock, cycles, fit, spice, step
from benches import loop, model

# cycles shown either side of the step
BEFORE = 4
SHOWN = step.CYCLES


def deck_codes(folder):
    """Band and pump range of deck L in a loop bench run folder, from its netlist."""
    path = Path(folder) / "deck_l" / "deck_l.sp"
    if not path.exists():
        raise ValueError(f"{path} is missing")
    text = path.read_text()
    title = re.match(r"mdll closed loop, band (\d+),", text)
    ties = dict(re.findall(r"^rtie_(i[01]) i[01] (vbench|0) 1$", text, re.M))
    if title is None or set(ties) != {"i0", "i1"}:
        raise ValueError(f"{path} does not name its band and pump range")
    return int(title[1]), int(ties["i0"] == "vbench") + 2 * int(ties["i1"] == "vbench")


def transistor_cycles(folder, vdd):
    """Deck L's comparisons read edge by edge, with the trim code and errors that compare_step takes."""
    path = Path(folder) / "deck_l" / "deck_l.txt"
    result = loop.figures(path, vdd, 1.0, 1.0, logic=True)
    table = result["table"]
    half = vdd / 2
    time = np.asarray(table["time"])
    ref_q = result["ref_edges"]
    fb_q = [edge for edge in clock.crossings(time, table["fb_q"], half, "rise") if edge > loop.PUMP_ON]
    pulses = {name: cycles.pulses(clock.crossings(time, table[name], half, "rise"),
                                  clock.crossings(time, table[name], half, "fall")) for name in ("up", "dn")}
    vctrl = [loop.at(time, table["vctrl"], edge - 0.1e-9) for edge in ref_q]
    rows = cycles.cycle_rows(ref_q, fb_q, clock.crossings(time, table["ref"], half, "rise"),
                             clock.crossings(time, table["mux_out"], half, "rise"), pulses["up"], pulses["dn"], vctrl,
                             loop.N)
    for row, code in zip(rows, result["codes"]):
        row["trim"] = code
    return result, rows


def model_edges(path):
    """{signal: ([rise times], [fall times])} in seconds and vctrl at each ref_q rise, from an edge log."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    edges, vctrl = {}, []
    with path.open() as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["signal", "time_ps", "level", "vctrl"]:
            raise ValueError(f"{path} does not start with the edge log header")
        for number, line in enumerate(reader, 2):
            try:
                name, time, level, volts = line[0], float(line[1]) * 1e-12, int(line[2]), float(line[3])
            except (IndexError, ValueError):
                raise ValueError(f"{path}:{number} is not a line of the edge log") from None
            edges.setdefault(name, ([], []))[0 if level else 1].append(time)
            if name == "ref_q" and level:
                vctrl.append((time, volts))
    return edges, vctrl


def model_cycles(folder, errors):
    """The model's step run in a fresh folder read edge by edge from its edge log, from the
    first comparison on, with the trim code of its trace."""
    folder = Path(folder)
    edges, vctrl = model_edges(folder / "step_0_edges.csv")
    trims = [int(row["trim"]) for row in model.read_trace(folder / "step_0.csv") if row["cycle"] > model.LAUNCH_EDGE]
    reference = 1 / loop.FREF
    start = 1e-9 + (model.LAUNCH_EDGE + 0.5) * reference
    compared = [(time, volts) for time, volts in vctrl if time > start]
    fb_q = [time for time in edges["fb_q"][0] if time > start]
    pulses = {key: cycles.pulses(*edges[key]) for key in ("up", "dn")}
    rows = cycles.cycle_rows([time for time, _ in compared], fb_q, edges["ref"][0], edges["mux_out"][0], pulses["up"],
                             pulses["dn"], [volts for _, volts in compared], model.N)[:len(errors)]
    for index, row in enumerate(rows):
        if abs(row["error"] - errors[index]) > 1e-15:
            raise ValueError(f"the edge log's comparison {index} reads {row['error'] * 1e12:.4f} ps "
                             f"against the trace's {errors[index] * 1e12:.4f} ps")
        row["trim"] = trims[index]
    return rows


def show(label, rows, index, offset):
    print(f"{label}: cycle, error, response, UP, DN (ps), vctrl step (mV), trim, injected and following period less the free one (ps)")
    for cycle in range(index - BEFORE, min(index + 1 + SHOWN, len(rows))):
        row = rows[cycle]
        step_mv = f"{row['vctrl_step'] * 1e3:7.3f}" if row["vctrl_step"] is not None else "      -"
        periods = (f"{(row['period'] - row['free']) * 1e12:7.2f} {(row['after'] - row['free']) * 1e12:6.2f}"
                   if row["free"] is not None else "      -      -")
        print(f"  {cycle - index:+3d} {row['error'] * 1e12:8.3f} {(row['error'] - offset) * 1e12:8.3f} "
              f"{row['up'] * 1e12:6.1f} {row['dn'] * 1e12:6.1f} {step_mv} {row['trim']:3d} {periods}")


def describe(found):
    return ", ".join(f"{root.real:+.3f}" if abs(root.imag) < 1e-9 else f"{root.real:+.3f}{root.imag:+.3f}j" for root in found)


def replay(folder, out, overrides):
    folder = Path(folder)
    corner = folder.parent.name
    if corner not in spice.CORNERS:
        raise ValueError(f"{folder} is not a loop bench run folder (build/loop/CORNER/WORKER)")
    vdd = spice.CORNERS[corner]["vdd"]
    band, icp_range = deck_codes(folder)
    result, measured = transistor_cycles(folder, vdd)
    errors, codes = result["errors"], result["codes"]
    index = loop.STEP_CYCLE - 1
    state = {"band": band, "vctrl": result["vctrl_lock_v"], "icp_range": icp_range, "trim": codes[index],
             "start_error_ps": step.settled_offset(errors, index) * 1e12}
    params = folder / "model" / "model.params"
    predicted = model.step_run(out, params, state, loop.STEP * 1e12, loop.MODEL_STEP + 1 + loop.AFTER, loop.MODEL_STEP,
                               overrides=overrides, edges=True)
    modelled = model_cycles(out, predicted)

    offsets = {"transistors": step.settled_offset(errors, index), "model": step.settled_offset(predicted, loop.MODEL_STEP)}
    print(f"{corner}: band {band}, range {icp_range}, trim {state['trim']}, settled offset "
          f"{offsets['transistors'] * 1e12:.3f} ps (transistors) and {offsets['model'] * 1e12:.3f} ps (model)")
    show("transistors", measured, index, offsets["transistors"])
    show("model", modelled, loop.MODEL_STEP, offsets["model"])
    measured_response = step.response(errors, index, offsets["transistors"])
    model_response = step.response(predicted, loop.MODEL_STEP, offsets["model"])
    print("difference (ps): " + " ".join(f"{value * 1e12:.2f}" for value in model_response - measured_response))
    print(f"roots_transistors = {describe(cycles.roots(measured_response))}")
    print(f"roots_model = {describe(cycles.roots(model_response))}")
    fitted = fit.read_params(params) | overrides
    g = fit.fitted_g(fitted, band, state["vctrl"], icp_range, offsets["model"])
    m = fit.memory_slope(fitted, -offsets["model"] * 1e12)
    print(f"roots_linear = {describe(fit.loop_roots(g, m))} (g {g:.3f} and memory slope {m:.3f} at the model's offset)")
    figure = step.step_error_pct(errors, predicted, loop.STEP, transistor_index=index, model_index=loop.MODEL_STEP)
    print(f"step_error_pct = {figure:.4g}")
    return figure


def override(text):
    key, sign, value = text.partition("=")
    try:
        return key, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not KEY=NUMBER") from None


def main():
    parser = argparse.ArgumentParser(prog="python3 -m benches.step_replay",
                                     description="the model's step run against a saved deck L, in seconds")
    parser.add_argument("run", help="a loop bench run folder made with --step (build/loop/CORNER/WORKER)")
    parser.add_argument("--out", help="folder for the model runs (RUN/replay)")
    parser.add_argument("--model", help="model sources in place of model/")
    parser.add_argument("--set", type=override, action="append", default=[], metavar="KEY=NUMBER",
                        help="a model parameter or case key for this run")
    arguments = parser.parse_args()
    if arguments.model:
        model.MODEL_DIR = Path(arguments.model).resolve()
    out = Path(arguments.out or Path(arguments.run) / "replay").resolve()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    try:
        replay(Path(arguments.run).resolve(), out, dict(arguments.set))
    except (spice.SimulationError, ValueError) as error:
        print(f"step replay failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

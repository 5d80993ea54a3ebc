import argparse
import csv
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

from analysis import fit, spice, transfer

N = 20
LAUNCH_EDGE = 16
RUN_CYCLES = 4000
# the other N of the band search, each a run from reset, held to the lock time's 10 us
SEARCH_N = (12, 14, 16, 18)
SEARCH_LOCK_US = 10.0
SEARCH_CYCLES = 2600
SETTLED_CYCLES = 16

# the bandwidth step: small against the lock range, after the start has settled
STEP_PS = 10.0
# The transfer takes its own step, below the ring memory's time constant (about 7 ps at tt),
# so that it is nearer the small-signal transfer that jitter sees. At 2 ps the model's 1 fs
# time resolution leaves 0.002 of the step in the tail at ff, the tail check's bound, and at
# 4 ps half that at ff and a quarter at tt and ss.
TRANSFER_STEP_PS = 4.0
STEP_CYCLE = 40
# long enough for the transfer's sum to end at g = 0.049, the lowest that meets 2 MHz
STEP_RUN_CYCLES = 300
DECAY_CYCLES = 8
# one root is enough when it leaves this rms: a model without the memory leaves about 0.002 ps,
# one with it 0.1 ps and more
ROOT_FLOOR_PS = 0.01
# cycles after the step left out of the decay, for the alternating mode of the ring's memory,
# which falls by about 0.3 a cycle at tt and 0.9 at ff
SKIP_CYCLES = 3

MODEL_DIR = spice.ROOT / "model"
MODEL = ["model_params", "transport", "ref_buffer", "ring_bias", "buffer_bias", "cap_bank", "delay_cell", "tap_buffer",
         "edge_mux", "ring", "select_counter", "pfd", "charge_pump", "trim_dac", "loop_filter", "sampler", "divider",
         "output_buffer", "edge_log", "mdll_model_trace", "mdll_model", "mdll_model_run"]
TRACE = ["cycle", "time_us", "state", "band", "vctrl", "icp_range", "trim", "error_ps", "early", "lock", "lost",
         "search_failed", "ring_div_count", "trim_failed", "ref_lost", "phase_err", "vc_high", "vc_low"]


def logic_sources():
    """The logic's RTL, packages first. The model is always built around the real logic."""
    folder = spice.ROOT / "rtl"
    if not (folder / "mdll_logic.sv").exists():
        raise spice.SimulationError(f"{folder / 'mdll_logic.sv'} is missing: the model needs the real logic")
    files = sorted(folder.glob("*.sv"))
    return sorted(files, key=lambda path: not path.stem.endswith("_pkg"))


def sources():
    return [Path(MODEL_DIR) / f"{name}.sv" for name in MODEL] + logic_sources()


def build(folder):
    """Verilate the model and its run bench into folder/model_build, once a run folder."""
    target = Path(folder) / "model_build"
    binary = target / "model_run"
    if binary.exists():
        return binary
    target.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
               "--top-module", "mdll_model_run", "--Mdir", str(target), "-o", "model_run"] + [str(path) for path in sources()]
    done = subprocess.run(command, capture_output=True, text=True)
    (target / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.exists():
        raise spice.SimulationError(f"verilator failed, see {target / 'build.log'}")
    return binary


def write_case(path, values):
    path = Path(path)
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))
    return path


def run(folder, params_path, case, name, edges=False):
    """Run the model with a case; returns (printed figures, trace rows). With edges the run
    also writes NAME_edges.csv, every edge that the step comparison reads."""
    folder = Path(folder)
    binary = build(folder)
    case_path = write_case(folder / f"{name}.case", case)
    trace_path = folder / f"{name}.csv"
    command = [str(binary), f"+params={params_path}", f"+case={case_path}", f"+trace={trace_path}"]
    if edges:
        command.append(f"+edges={folder / (name + '_edges.csv')}")
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "cycles = " not in log:
        raise spice.SimulationError(f"model run {name} failed, see {folder / (name + '.log')}")
    return spice.measures(log), read_trace(trace_path)


def read_trace(path):
    """The trace as a list of dicts of numbers; error_ps is None where the detector did not compare."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing")
    with path.open() as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != TRACE:
            raise spice.SimulationError(f"{path} does not start with the trace header")
        rows = []
        for number, line in enumerate(reader, 2):
            if len(line) != len(TRACE):
                raise spice.SimulationError(f"{path}:{number} has {len(line)} fields")
            try:
                row = {key: (None if key == "error_ps" and value == "nan" else float(value)) for key, value in zip(TRACE, line)}
            except ValueError:
                raise spice.SimulationError(f"{path}:{number} is not a row of numbers") from None
            rows.append(row)
    if not rows:
        raise spice.SimulationError(f"{path} holds no cycles")
    return rows


def locked_state(rows, lock_cycle):
    """Band, codes and control voltage at the end of the run, and the settled error over its last cycles."""
    tail = [row for row in rows if row["cycle"] > lock_cycle][-SETTLED_CYCLES:]
    errors = [row["error_ps"] for row in tail]
    if len(tail) < SETTLED_CYCLES or None in errors or any(row["lock"] != 1 for row in tail):
        raise spice.SimulationError(f"the run does not stay locked for {SETTLED_CYCLES} cycles after lock")
    last = tail[-1]
    return {"band": int(last["band"]), "vctrl": last["vctrl"], "icp_range": int(last["icp_range"]),
            "trim": int(last["trim"]), "start_error_ps": sum(errors) / len(errors),
            "error_pp_ps": max(errors) - min(errors)}


def step_case(state, step_ps, cycles, step_cycle, trim_live=True):
    case = {"start_locked": 1, "trim_en": int(trim_live), "start_band": state["band"], "start_icp_range": state["icp_range"],
            "start_trim": state["trim"], "start_n": N, "stop_cycles": LAUNCH_EDGE + cycles + 2}
    if state.get("start_error_ps") is not None:
        case["start_error_ps"] = state["start_error_ps"]
    else:
        case["start_vctrl"] = state["vctrl"]
    if step_ps:
        # the held ring is launched by reference edge LAUNCH_EDGE, and comparison i is made at the edge after it
        case |= {"step_ps": step_ps, "step_cycle": LAUNCH_EDGE + 1 + step_cycle}
    return case


def step_run(folder, params_path, state, step_ps, cycles, step_cycle=1, trim_live=True, overrides=None, edges=False):
    """Detector error (s) of each comparison from a locked start, with a reference step.

    state holds band, icp_range and trim, and start_error_ps (the first comparison's error,
    which sets vctrl) or vctrl. The logic enters lock with these codes through the sequencer's
    load port, and its trim integrator stays live unless trim_live is false. Comparison 0 is
    the first after the launch, and the reference edges from comparison step_cycle on arrive
    step_ps later. overrides are further case keys (gain_scale, g_force, offset_ps), and
    edges keeps the run's edge log beside its trace.
    """
    for key in ("band", "icp_range", "trim"):
        if key not in state:
            raise ValueError(f"the locked state has no {key}")
    if state.get("start_error_ps") is None and state.get("vctrl") is None:
        raise ValueError("the locked state needs start_error_ps or vctrl")
    if cycles < 1 or not 0 <= step_cycle < cycles:
        raise ValueError("the step must fall inside the run")
    case = step_case(state, step_ps, cycles, step_cycle, trim_live) | (overrides or {})
    name = f"step_{len(list(Path(folder).glob('step_*.case')))}"
    _, rows = run(folder, params_path, case, name, edges)
    errors = [row["error_ps"] for row in rows if row["cycle"] > LAUNCH_EDGE][:cycles]
    if len(errors) < cycles or None in errors:
        raise spice.SimulationError("the locked start did not compare in every cycle")
    return [error * 1e-12 for error in errors]


def block_figures(folder):
    """Each block bench once, through the corner's netlist, side by side, one ngspice each.

    The pump bench runs its window middles on two workers beside the ring, counter and
    sampler benches. The pump and counter benches run only the cases that the fit reads: the
    pump bench its window middles, leakage, presets and clear, and the counter bench no period
    pattern, no N = 20 case and no cases on the fastest ring. The whole benches are make pump
    and make counter.
    """
    from benches import pump_bench, ring as ring_bench, sampler_bench, select_counter_bench

    from analysis import ring

    with ThreadPoolExecutor(max_workers=5) as pool:
        # the model builds while the block benches run
        model = pool.submit(build, folder)
        pump = pool.submit(pump_bench.measure, spice.sub_folder(folder, "pump"), full=False)
        table = pool.submit(ring_bench.measure, spice.sub_folder(folder, "ring"))
        counter = pool.submit(select_counter_bench.measure, spice.sub_folder(folder, "counter"), full=False)
        sampler = pool.submit(sampler_bench.measure, spice.sub_folder(folder, "sampler"))
        pump, table, counter, sampler = pump.result(), table.result(), counter.result(), sampler.result()
        model.result()
    fit.pump_params(pump, spice.corner()["vdd"])
    figures = {"f_low_ghz": ring.f_low(table) / 1e9, "f_high_ghz": ring.f_high(table) / 1e9}
    figures |= {f"k_band{band}_per_v": ring.k_per_volt(table, band) for band in sorted(table)}
    return table, pump, counter, sampler, figures | pump | counter | sampler


def calibrate(folder):
    """Block benches, fit, and the model from reset to lock at N = 20, then a step for the bandwidth."""
    folder = Path(folder)
    table, pump, counter, sampler, figures = block_figures(folder)
    params = fit.fit(table, pump, counter, sampler, spice.corner()["vdd"])
    return figures | model_figures(folder, params) | {"block_figures": figures}


def model_figures(folder, params):
    """The model's runs from fitted parameters: reset to lock, then the step for the bandwidth."""
    folder = Path(folder)
    params_path = fit.write_params(params, folder / "model.params")

    printed, rows = run(folder, params_path, {"stop_cycles": RUN_CYCLES}, "lock")
    if "lock_time_us" not in printed:
        last = rows[-1]
        raise spice.SimulationError(f"the model did not lock in {RUN_CYCLES} cycles (state {last['state']:.0f}, "
                                    f"band {last['band']:.0f}, search_failed {last['search_failed']:.0f})")
    state = locked_state(rows, printed["lock_cycle"])

    # the trim code is frozen for the step, since a trim move in the decay would pass for loop gain
    start = {key: state[key] for key in ("band", "icp_range", "trim", "vctrl")}
    errors = [error * 1e12 for error in step_run(folder, params_path, start, STEP_PS, STEP_RUN_CYCLES, STEP_CYCLE, False)]
    settled = errors[STEP_CYCLE - SETTLED_CYCLES:STEP_CYCLE]
    if max(settled) - min(settled) > 0.02 * STEP_PS:
        raise spice.SimulationError("the locked start has not settled before the step")
    settled_ps = sum(settled) / len(settled)
    # without a memory there is no alternating mode to wait out
    skip = SKIP_CYCLES if params["inject_memory_a_ps"] != 0 else 0
    g = fit.gain_from_step(errors, STEP_CYCLE, settled_ps, DECAY_CYCLES, skip)

    # the same start without the step, so that the start's own settling leaves the response
    baseline = [error * 1e12 for error in step_run(folder, params_path, start, 0.0, STEP_RUN_CYCLES, STEP_CYCLE, False)]
    small = [error * 1e12 for error in step_run(folder, params_path, start, TRANSFER_STEP_PS, STEP_RUN_CYCLES, STEP_CYCLE, False)]
    loop = transfer.analyse(small, STEP_CYCLE, TRANSFER_STEP_PS, baseline, params["fref_mhz"] * 1e6,
                            ROOT_FLOOR_PS / TRANSFER_STEP_PS)
    write_response(folder, loop["response"], params["fref_mhz"] * 1e6)

    side = "up" if settled_ps >= 0 else "dn"
    return {
        "lock_time_us": printed["lock_time_us"],
        "lock_cycle": printed["lock_cycle"],
        "bw_mhz": loop["bw_hz"] / 1e6,
        "peaking_db": loop["peaking_db"],
        "root_slow": loop["root_slow"],
        "root_alt": loop["root_alt"],
        "root_fit_rms": loop["root_fit_rms"],
        "transfer_low": loop["transfer_low"],
        "half_rate_db": loop["half_rate_db"],
        "bw_slow_mhz": fit.bandwidth_mhz(g, params["fref_mhz"]),
        "g": g,
        "g_fitted": fit.fitted_g(params, state["band"], state["vctrl"], state["icp_range"], settled_ps),
        "bw_fitted_mhz": fit.bandwidth_mhz(fit.fitted_g(params, state["band"], state["vctrl"], state["icp_range"], settled_ps)),
        "band": state["band"],
        "vctrl": state["vctrl"],
        "icp_range": state["icp_range"],
        "trim": state["trim"],
        "k_per_v": fit.k_per_volt(params, state["band"], state["vctrl"]),
        "icp_ua": params[f"icp_{side}_r{state['icp_range']}_ua"],
        "cf_pf": params["cf_pf"],
        "lock_error_ps": state["start_error_ps"],
        "lock_error_pp_ps": state["error_pp_ps"],
        "params_path": str(params_path),
        "params": params,
        "trace_path": str(folder / "lock.csv"),
    }


def search_figures(folder, params_path, lock_time_us):
    """Band and lock time from reset at every N; a run that does not lock within 10 us counts as
    a failure. N = 20 is the lock run itself."""
    figures, failures = {}, 0
    for n in SEARCH_N:
        printed, rows = run(folder, params_path, {"stop_cycles": SEARCH_CYCLES, "ndiv": n}, f"search_n{n}")
        locked = printed.get("lock_time_us", math.inf) <= SEARCH_LOCK_US
        failures += not locked
        figures[f"search_band_n{n}"] = rows[-1]["band"]
        figures[f"search_failed_n{n}"] = rows[-1]["search_failed"]
        if locked:
            figures[f"search_lock_time_us_n{n}"] = printed["lock_time_us"]
    failures += lock_time_us > SEARCH_LOCK_US
    return figures | {"search_failures": failures}


def write_response(folder, response, fref):
    """response.csv, h for each cycle from the step on, and transfer.csv, |H| on the analysis grid."""
    folder = Path(folder)
    (folder / "response.csv").write_text("cycle,h\n" + "".join(f"{index},{value:.6g}\n" for index, value in enumerate(response)))
    frequencies = transfer.frequency_grid(fref)
    magnitude = abs(transfer.transfer(response, frequencies, fref))
    (folder / "transfer.csv").write_text("f_mhz,h_db\n" + "".join(f"{hz / 1e6:.6g},{20 * math.log10(level):.6g}\n"
                                                                  for hz, level in zip(frequencies, magnitude)))


def ring_table(path):
    """The ring bench's frequency table {band: [(vctrl, Hz), ...]} from its ring.csv."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing: run the ring bench first")
    table = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["band", "vctrl", "f_ghz"]:
            raise spice.SimulationError(f"{path} does not start with band,vctrl,f_ghz")
        for number, row in enumerate(reader, 2):
            try:
                table.setdefault(int(row["band"]), []).append((float(row["vctrl"]), float(row["f_ghz"]) * 1e9))
            except (TypeError, ValueError):
                raise spice.SimulationError(f"{path}:{number} is not a row of numbers") from None
    if not table:
        raise spice.SimulationError(f"{path} holds no points")
    return table


def typed(folder, figures_path, ring_path):
    """The model from typed block figures, with the ring table of a ring bench run."""
    from benches import logic

    try:
        _, pump, counter, sampler = logic.block_figures(figures_path)
    except logic.BenchError as error:
        raise spice.SimulationError(str(error)) from None
    table = ring_table(ring_path)
    params = fit.fit(table, pump, counter, sampler, spice.corner()["vdd"])
    return model_figures(folder, params) | {"block_figures": {}}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m benches.model")
    parser.add_argument("--typed", metavar="FIGURES",
                        help="block figures typed in (a tests/cases file) in place of the pump, counter and sampler benches")
    parser.add_argument("--ring", metavar="CSV", help="ring.csv of a ring bench run, with --typed")
    arguments = parser.parse_args()
    if bool(arguments.typed) != bool(arguments.ring):
        parser.error("--typed and --ring go together")
    # typed figures come from no simulation of this run, so they never stand in sign-off
    if arguments.typed and spice.signoff_mode():
        parser.error("--typed is for runs by hand, never for a sign-off run")

    spice.yield_to_loop()
    folder = spice.run_folder("model")
    try:
        if arguments.typed:
            print(f"block figures typed in from {arguments.typed}, ring table from {arguments.ring}: "
                  "no block bench runs here", file=sys.stderr)
            result = typed(folder, arguments.typed, arguments.ring)
            print("typed_block_figures = 1")
        else:
            result = calibrate(folder)
        search = search_figures(folder, result["params_path"], result["lock_time_us"])
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name in ("lock_time_us", "bw_mhz", "peaking_db", "root_slow", "root_alt", "root_fit_rms", "transfer_low", "half_rate_db",
                 "bw_slow_mhz", "g", "g_fitted", "bw_fitted_mhz", "lock_cycle", "band", "icp_range", "trim",
                 "vctrl", "k_per_v", "icp_ua", "cf_pf", "lock_error_ps", "lock_error_pp_ps"):
        print(f"{name} = {result[name]:.6g}")
    printed = {"lock_time_us", "bw_mhz", "band", "icp_range", "trim", "vctrl", "cf_pf"}
    for name, value in (search | result["block_figures"] | result["params"]).items():
        if name not in printed:
            print(f"{name} = {value:.6g}")
            printed.add(name)
    return 0


if __name__ == "__main__":
    sys.exit(main())

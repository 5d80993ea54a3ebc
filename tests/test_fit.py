import math

import pytest

from analysis import fit, spice
from benches import model

VDD = 0.7
VOLTAGES = [0.15, 0.2875, 0.425, 0.5625, 0.7 - 0.15]


def table(slope_per_v=1.0e9):
    """Ring table with f linear in vctrl: band b at 6 - 0.5 b GHz at 0.425 V."""
    return {band: [(v, (6.0 - 0.5 * band) * 1e9 + slope_per_v * (v - 0.425)) for v in VOLTAGES] for band in range(8)}


def pump():
    figures = {"pfd_reset_ps": 40.0, "pfd_clear_ps": 70.0, "pump_offset_ps": 5.0, "cf_pf": 1.0, "filter_leak_offset_ps": 0.5,
               "icp_up_ua": 30.0, "icp_dn_ua": 30.0, "preset_error_pct": 1.0}
    for r, icp in enumerate((20.0, 28.0, 40.0, 56.0)):
        figures |= {f"icp_up_r{r}_ua": icp * 1.05, f"icp_dn_r{r}_ua": icp * 0.95, f"trim_step_r{r}_ps": 0.3}
    return figures


# no memory of the injected period, so that the gain tests see the pump alone
COUNTER = {"sel_delay_ps": 42.8, "qualifier_skew_ps": 0.28, "qualifier_window_frac": 0.72, "inject_memory_c_ps": 0.0, "inject_memory_a_ps": 0.0,
           "inject_memory_tau_ps": 8.0, "inject_memory_d_low_ps": -6.0, "inject_memory_d_high_ps": 20.0}
SAMPLER = {"sampler_offset_ps": -0.51, "early_delay_ps": 30.0, "ref_delay_ps": 25.0}


def fitted(**changes):
    figures = pump() | changes
    return fit.fit(table(), figures, COUNTER, SAMPLER, VDD)


def test_leakage_and_preset_settling():
    params = fitted()
    # 0.5 ps of lock point at 30 uA over a 4 ns cycle is 3.75 nA
    assert params["filter_leak_na"] == pytest.approx(3.75)
    # 1 % left after 5 ns
    assert params["preset_tau_ps"] == pytest.approx(5000 / math.log(100))
    assert params["window_top_v"] == pytest.approx(0.55)
    assert params["window_bottom_v"] == pytest.approx(0.15)


def test_ring_table_and_gain():
    params = fitted()
    assert params["ring_points"] == 5
    assert params["ring_band2_f2_ghz"] == pytest.approx(5.0)
    # linear data interpolate exactly: 1 GHz/V at 5.1 GHz
    assert fit.ring_ghz(params, 2, 0.5) == pytest.approx(5.075)
    assert fit.k_per_volt(params, 2, 0.5) == pytest.approx(1.0 / 5.075, rel=1e-6)


def test_fitted_gain_takes_the_side_of_the_error():
    params = fitted()
    k = fit.k_per_volt(params, 2, 0.425)
    # K Icp / (Cf fref) with 42 uA up and 38 uA down at range 2
    assert fit.fitted_g(params, 2, 0.425, 2, +1.0) == pytest.approx(k * 42e-6 / (1e-12 * 250e6))
    assert fit.fitted_g(params, 2, 0.425, 2, -1.0) == pytest.approx(k * 38e-6 / (1e-12 * 250e6))


def test_bandwidth():
    assert fit.bandwidth_mhz(0.165) == pytest.approx(-math.log(0.835) * 250 / (2 * math.pi))
    assert fit.bandwidth_mhz(0.165) == pytest.approx(7.17, abs=0.01)
    with pytest.raises(ValueError):
        fit.bandwidth_mhz(1.2)


def test_gain_from_a_step():
    g, settled, step = 0.15, -0.8, 10.0
    errors = [settled] * 10 + [settled - step] + [settled + g * step * (1 - g) ** k for k in range(12)]
    assert fit.gain_from_step(errors, 10, settled) == pytest.approx(g, rel=1e-9)
    # the same decay on the other side gives the same gain
    mirrored = [2 * settled - value for value in errors]
    assert fit.gain_from_step(mirrored, 10, settled) == pytest.approx(g, rel=1e-9)
    # twice the decay rate is told apart
    faster = [settled] * 10 + [settled - step] + [settled + step * 0.3 * 0.7 ** k for k in range(12)]
    assert fit.gain_from_step(faster, 10, settled) == pytest.approx(0.3, rel=1e-9)


def test_step_errors_that_do_not_decay_fail():
    settled = 0.0
    ringing = [settled] * 10 + [-10.0] + [1.5 * (-0.8) ** k for k in range(12)]
    with pytest.raises(ValueError):
        fit.gain_from_step(ringing, 10, settled)
    with pytest.raises(ValueError):
        fit.gain_from_step([0.0] * 12, 10, settled)
    with pytest.raises(ValueError):
        fit.gain_from_step([0.0] * 11 + [None] * 8, 10, settled)


@pytest.mark.parametrize("name", ["cf_pf", "icp_up_r3_ua", "trim_step_r0_ps", "pfd_reset_ps", "pfd_clear_ps",
                                  "filter_leak_offset_ps"])
def test_missing_pump_figure_fails(name):
    figures = pump()
    del figures[name]
    with pytest.raises(ValueError, match=name):
        fit.fit(table(), figures, COUNTER, SAMPLER, VDD)


def test_missing_block_bench_fails():
    with pytest.raises(ValueError, match="sel_delay_ps"):
        fit.fit(table(), pump(), {"qualifier_skew_ps": 0.28}, SAMPLER, VDD)
    with pytest.raises(ValueError, match="sampler_offset_ps"):
        fit.fit(table(), pump(), COUNTER, None, VDD)


@pytest.mark.parametrize("change", [{"cf_pf": float("nan")}, {"icp_dn_r1_ua": -28.0}, {"cf_pf": "1 pF"},
                                    {"preset_error_pct": 120.0}, {"pfd_reset_ps": 0.0}])
def test_garbled_figure_fails(change):
    with pytest.raises(ValueError):
        fitted(**change)


def test_ring_table_with_a_missing_band_fails():
    rows = table()
    del rows[7]
    with pytest.raises(ValueError, match="band 7"):
        fit.fit(rows, pump(), COUNTER, SAMPLER, VDD)
    rows = table()
    rows[3] = rows[3][:-1] + [(0.6, 4.6e9)]
    with pytest.raises(ValueError, match="band 3"):
        fit.fit(rows, pump(), COUNTER, SAMPLER, VDD)


def test_params_file_round_trip(tmp_path):
    params = fitted()
    path = fit.write_params(params, tmp_path / "model.params")
    assert path.read_text().startswith("# ")
    assert fit.read_params(path) == pytest.approx(params)


@pytest.mark.parametrize("text", ["cf_pf 1.0\n", "cf_pf = one\n", "cf_pf = nan\n", "= 1.0\n"])
def test_garbled_params_file_fails(tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text("vdd = 0.7\n" + text)
    with pytest.raises(ValueError):
        fit.read_params(path)
    with pytest.raises(ValueError):
        fit.read_params(tmp_path / "missing.params")


def trace_text(rows):
    from benches import model

    lines = [",".join(model.TRACE)]
    for cycle, error, lock in rows:
        lines.append(f"{cycle},{cycle * 0.004:.6f},4,2,0.40,2,31,{error},0,{lock},0,0,{cycle},0,0,0,0,0")
    return "\n".join(lines) + "\n"


def test_trace_and_locked_state(tmp_path):
    from benches import model

    rows = [(cycle, "nan" if cycle < 3 else f"{-0.5 - 0.01 * (cycle % 2):.3f}", int(cycle >= 10)) for cycle in range(40)]
    path = tmp_path / "lock.csv"
    path.write_text(trace_text(rows))
    trace = model.read_trace(path)
    assert trace[0]["error_ps"] is None and trace[5]["error_ps"] == pytest.approx(-0.51)
    state = model.locked_state(trace, 10)
    assert (state["band"], state["icp_range"], state["trim"]) == (2, 2, 31)
    assert state["start_error_ps"] == pytest.approx(-0.505)
    assert state["error_pp_ps"] == pytest.approx(0.01)
    # a lock that drops in the last cycles is no locked state
    path.write_text(trace_text(rows[:-1] + [(39, "-0.5", 0)]))
    with pytest.raises(Exception, match="locked"):
        model.locked_state(model.read_trace(path), 10)


@pytest.mark.parametrize("damage", ["header", "short", "word"])
def test_garbled_trace_fails(tmp_path, damage):
    from analysis import spice
    from benches import model

    text = trace_text([(cycle, "-0.5", 1) for cycle in range(5)])
    if damage == "header":
        text = text.replace("error_ps", "error")
    elif damage == "short":
        text = text.rstrip("\n").rsplit(",", 1)[0] + "\n"
    else:
        text = text.replace("0.40", "high", 1)
    path = tmp_path / "lock.csv"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        model.read_trace(path)


def test_step_case_places_the_step_on_its_comparison():
    from benches import model

    case = model.step_case({"band": 1, "icp_range": 2, "trim": 30, "vctrl": 0.4}, 20.0, 30, 5)
    assert case["start_vctrl"] == 0.4 and "start_error_ps" not in case
    assert case["step_cycle"] == 22 and case["step_ps"] == 20.0
    case = model.step_case({"band": 1, "icp_range": 2, "trim": 30, "start_error_ps": 35.0}, 0.0, 30, 5)
    assert case["start_error_ps"] == 35.0 and "step_ps" not in case


def test_pump_offset_of_each_range():
    params = fitted()
    assert [params[f"pump_offset_r{r}_ps"] for r in range(4)] == [5.0] * 4
    ranged = {f"pump_offset_r{r}_ps": 1.0 + r for r in range(4)}
    params = fitted(**ranged)
    assert [params[f"pump_offset_r{r}_ps"] for r in range(4)] == [1.0, 2.0, 3.0, 4.0]
    figures = pump()
    del figures["pump_offset_ps"]
    with pytest.raises(ValueError, match="pump_offset_ps"):
        fit.fit(table(), figures, COUNTER, SAMPLER, VDD)


def test_leakage_of_the_whole_idle_node_is_preferred_with_its_sign():
    assert fitted(idle_leak_offset_ps=1.0)["filter_leak_na"] == pytest.approx(7.5)
    assert fitted(idle_leak_offset_ps=-1.0)["filter_leak_na"] == pytest.approx(-7.5)
    assert fitted(filter_leak_offset_ps=-1.0)["filter_leak_na"] == pytest.approx(7.5)
    with pytest.raises(ValueError):
        fitted(idle_leak_offset_ps=float("inf"))


def ring_table():
    """Bands 7 % apart around 6 GHz at band 0, K of 1.6 per volt at 0.425 V."""
    return {band: [(v, 6.0e9 * 0.93**band * (1 + 1.6 * (v - 0.425))) for v in VOLTAGES] for band in range(8)}


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    from benches import model

    folder = tmp_path_factory.mktemp("model")
    # the 2 pF filter that the logic's pump range table assumes, so the loop sits near its aim
    params = fit.fit(ring_table(), pump() | {"cf_pf": 2.0}, COUNTER, SAMPLER, VDD)
    return folder, model.model_figures(folder, params)


def test_model_locks_with_the_fitted_loop_gain(model_run):
    _, result = model_run
    assert 0 < result["lock_time_us"] < 10
    # the step's decay in the model against K Icp / (Cf fref) at the lock point
    assert result["g"] == pytest.approx(result["g_fitted"], rel=0.03)
    assert 0.05 < result["g"] < 0.5


@pytest.mark.parametrize("overrides, gain", [({"g_force": 0.1}, 0.1), ({"g_force": 0.05}, 0.05)])
def test_model_follows_a_forced_gain(model_run, overrides, gain):
    from benches import model

    folder, result = model_run
    state = {key: result[key] for key in ("band", "icp_range", "trim", "vctrl")}
    errors = model.step_run(folder, result["params_path"], state, 10.0, 160, 140, False, overrides)
    errors = [error * 1e12 for error in errors]
    settled = sum(errors[130:140]) / 10
    # the decay follows the pump current on the side of the settled error, 5 % from the mean
    side = 1.05 if settled >= 0 else 0.95
    assert fit.gain_from_step(errors, 140, settled) == pytest.approx(gain * side, rel=0.03)


def test_model_gain_scales_with_the_pump(model_run):
    from benches import model

    folder, result = model_run
    state = {key: result[key] for key in ("band", "icp_range", "trim", "vctrl")}
    means = {}
    for scale in (1.0, 2.0):
        # the new scale moves the settled error, so the step waits for it as in the forced case
        errors = [error * 1e12 for error in model.step_run(folder, result["params_path"], state, 10.0, 160, 140, False,
                                                            {"gain_scale": scale})]
        settled = sum(errors[130:140]) / 10
        # the trim current is not scaled, so the settled error and with it the pump side can change
        side = 1.05 if settled >= 0 else 0.95
        means[scale] = fit.gain_from_step(errors, 140, settled) / side
    assert means[2.0] == pytest.approx(2 * means[1.0], rel=0.05)


def test_model_offset_moves_the_lock_point(model_run):
    from benches import model

    folder, result = model_run
    state = {key: result[key] for key in ("band", "icp_range", "trim", "vctrl")}
    vctrl = []
    for name, overrides in (("base", {}), ("offset", {"offset_ps": 4.0})):
        case = model.step_case(state, 0.0, 200, 1, False) | overrides
        _, rows = model.run(folder, result["params_path"], case, name)
        vctrl.append(rows[-1]["vctrl"])
    # the detector sees fb 4 ps late, so the ring settles 4 ps fast: 1e-3 of its frequency
    params = fit.read_params(result["params_path"])
    assert vctrl[1] - vctrl[0] == pytest.approx(4.0 / 4000.0 / fit.k_per_volt(params, result["band"], vctrl[0]), rel=0.05)


def test_preset_taps_as_measured():
    params = fitted(preset_top_v=0.58, preset_mid_v=0.36, preset_bottom_v=0.13)
    assert (params["window_top_v"], params["window_mid_v"], params["window_bottom_v"]) == (0.58, 0.36, 0.13)
    assert fitted()["window_mid_v"] == pytest.approx(0.35)
    with pytest.raises(ValueError):
        fitted(preset_top_v=-0.1)


def test_model_ring_div_off_frequency_loses_lock(model_run):
    from benches import model

    folder, result = model_run
    start_us = result["lock_time_us"] + 1.0
    _, rows = model.run(folder, result["params_path"], {"stop_cycles": 2600, "ring_div_ppm": 50000,
                                                        "ring_div_start_us": start_us}, "ring_div")
    before = [row for row in rows if result["lock_time_us"] + 0.2 < row["time_us"] < start_us]
    assert before and all(row["lock"] == 1 and row["lost"] == 0 for row in before)
    assert rows[-1]["lost"] == 1 and rows[-1]["lock"] == 0


def test_inject_memory_known_answer():
    c, a, tau = 2.2e-12, 2.5e-12, 8e-12
    d = [-6e-12, -3e-12, 3e-12, 8e-12, 20e-12]
    found = fit.inject_memory([(x, c + a * (1 - math.exp(-x / tau))) for x in d])
    assert found["c"] == pytest.approx(c, rel=0.02)
    assert found["a"] == pytest.approx(a, rel=0.02)
    assert found["tau"] == pytest.approx(tau, rel=0.03)
    assert found["residual"] < 1e-15
    assert (found["d_low"], found["d_high"]) == (-6e-12, 20e-12)


def test_inject_memory_on_the_grid_edge_fails():
    # a straight line has no tau, so the fit runs to the long end of its grid
    with pytest.raises(ValueError, match="edge of its tau grid"):
        fit.inject_memory([(x * 1e-12, 0.3 * x * 1e-12) for x in (-6, -3, 3, 8, 20)])


@pytest.mark.parametrize("pairs", [[(1e-12, 0.0)] * 3, [(1e-12, 0.0), (2e-12, 0.1e-12), (3e-12, 0.2e-12), (4e-12, 0.3e-12)],
                                   [(0.0, 0.0), (1e-11, float("nan")), (2e-11, 0.0), (3e-11, 0.0)]])
def test_inject_memory_fit_refuses_too_little(pairs):
    with pytest.raises(ValueError):
        fit.inject_memory(pairs)


def test_missing_inject_memory_fails():
    counter = {key: value for key, value in COUNTER.items() if key != "inject_memory_a_ps"}
    with pytest.raises(ValueError, match="inject_memory_a_ps"):
        fit.fit(table(), pump(), counter, SAMPLER, VDD)


def test_model_memory_alternates_the_step_response(model_run):
    """A ring that remembers its injected period answers a step with an alternating error."""
    from benches import model

    folder, result = model_run
    state = {key: result[key] for key in ("band", "icp_range", "trim", "vctrl")}
    responses = {}
    for name, a_ps in (("none", 0.0), ("memory", 2.5)):
        params = fit.read_params(result["params_path"]) | {"inject_memory_a_ps": a_ps}
        path = fit.write_params(params, folder / f"memory_{name}.params")
        errors = [error * 1e12 for error in model.step_run(folder, path, state, 20.0, 80, 60, False)]
        settled = sum(errors[44:60]) / 16
        responses[name] = [error - settled for error in errors[61:64]]
    none, memory = responses["none"], responses["memory"]
    # the cycle after the step is later by about a (1 - exp(-20 / 8)), and the next one swings back
    assert memory[0] - none[0] == pytest.approx(2.5 * (1 - math.exp(-20 / 8)), rel=0.25)
    assert memory[1] < none[1] - 1.0


# ring table of a ring bench run, for the model with typed block figures

def test_ring_table_reads_the_ring_bench_csv(tmp_path):
    path = tmp_path / "ring.csv"
    path.write_text("band,vctrl,f_ghz\n0,0.15,5.5\n0,0.55,9.25\n1,0.15,4.5\n1,0.55,7.0\n")
    assert model.ring_table(path) == {0: [(0.15, 5.5e9), (0.55, 9.25e9)], 1: [(0.15, 4.5e9), (0.55, 7.0e9)]}


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "band,vctrl,f_ghz"),
    ("band,vctrl,f_ghz\n", "no points"),
    ("band,vctrl,f_ghz\n0,0.15,fast\n", "not a row of numbers"),
    ("band,vctrl,f_ghz\n0,0.15\n", "not a row of numbers"),
    ("band,f_ghz,vctrl\n0,5.5,0.15\n", "band,vctrl,f_ghz"),
])
def test_ring_table_refuses_a_missing_or_garbled_file(tmp_path, text, message):
    path = tmp_path / "ring.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        model.ring_table(path)

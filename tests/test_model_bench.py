import pytest

from benches import model, pump_bench, ring as ring_bench, sampler_bench, select_counter_bench
from tests.test_fit import COUNTER, SAMPLER, pump, table


def test_block_figures_run_the_fit_form(monkeypatch, tmp_path):
    calls = {}

    def record(name, result):
        def measure(folder, **options):
            calls[name] = options
            return result
        return measure

    monkeypatch.setattr(model, "build", lambda folder: None)
    monkeypatch.setattr(pump_bench, "measure", record("pump", pump()))
    monkeypatch.setattr(ring_bench, "measure", record("ring", table()))
    monkeypatch.setattr(select_counter_bench, "measure", record("counter", COUNTER))
    monkeypatch.setattr(sampler_bench, "measure", record("sampler", SAMPLER))
    monkeypatch.setenv("MDLL_CORNER", "tt")
    *_, figures = model.block_figures(tmp_path)
    assert calls["pump"] == {"full": False}
    assert calls["counter"] == {"full": False}
    assert figures["sel_delay_ps"] == COUNTER["sel_delay_ps"]
    assert figures["f_low_ghz"] == pytest.approx(6.0 - 0.5 * 7 - 0.275, rel=1e-6)


def test_typed_form_is_refused_under_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr("sys.argv", ["benches.model", "--typed", "x.toml", "--ring", "r.csv"])
    with pytest.raises(SystemExit) as stop:
        model.main()
    assert stop.value.code == 2


def test_typed_needs_its_ring_table(monkeypatch):
    monkeypatch.setattr("sys.argv", ["benches.model", "--typed", "x.toml"])
    with pytest.raises(SystemExit) as stop:
        model.main()
    assert stop.value.code == 2


def test_search_counts_every_n_that_does_not_lock(monkeypatch, tmp_path):
    outcomes = {12: 4.4, 14: None, 16: 10.5, 18: 6.0}

    def fake_run(folder, params_path, case, name, edges=False):
        assert case["stop_cycles"] == model.SEARCH_CYCLES
        lock_time = outcomes[case["ndiv"]]
        printed = {} if lock_time is None else {"lock_time_us": lock_time}
        return printed, [{"band": 3.0, "search_failed": float(lock_time is None)}]

    monkeypatch.setattr(model, "run", fake_run)
    figures = model.search_figures(tmp_path, "model.params", 4.41)
    assert figures["search_failures"] == 2
    assert figures["search_failed_n14"] == 1 and figures["search_failed_n12"] == 0
    assert figures["search_lock_time_us_n12"] == 4.4
    assert "search_lock_time_us_n14" not in figures and "search_lock_time_us_n16" not in figures
    assert model.search_figures(tmp_path, "model.params", 10.2)["search_failures"] == 3

import pytest

from benches import model, pump_bench, ring as ring_bench, sampler_bench, select_counter_bench
from tests.test_fit import COUNTER, SAMPLER, pump, table


@pytest.mark.parametrize("full", [True, False])
def test_block_figures_run_the_fit_form_without_full(monkeypatch, tmp_path, full):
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
    *_, figures = model.block_figures(tmp_path, full=full)
    assert calls["pump"] == {"full": False}
    assert calls["counter"] == {"full": full}
    assert figures["sel_delay_ps"] == COUNTER["sel_delay_ps"]
    assert figures["f_low_ghz"] == pytest.approx(6.0 - 0.5 * 7 - 0.275, rel=1e-6)


@pytest.mark.parametrize("arguments", [["--calibration"], ["--typed", "x.toml", "--ring", "r.csv"]])
def test_hand_forms_are_refused_under_signoff(monkeypatch, tmp_path, arguments):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr("sys.argv", ["benches.model", *arguments])
    with pytest.raises(SystemExit) as stop:
        model.main()
    assert stop.value.code == 2


def test_calibration_and_typed_exclude_each_other(monkeypatch):
    monkeypatch.setattr("sys.argv", ["benches.model", "--calibration", "--typed", "x.toml", "--ring", "r.csv"])
    with pytest.raises(SystemExit) as stop:
        model.main()
    assert stop.value.code == 2

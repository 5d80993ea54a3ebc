import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import bias  # noqa: E402
from analysis.spice import SimulationError  # noqa: E402
from benches import pump_bias_bench as bench  # noqa: E402


def table(final=7e-6, tau=100e-9, ripple=0.02, stop=1.2e-6, step=20e-12):
    """A current that rises to final with time constant tau from the first clock edge, with a
    sawtooth of ripple (a share of final) on each clock cycle."""
    time = np.arange(0.0, stop + step / 2, step)
    since = np.clip(time - bias.FIRST_RISE, 0.0, None)
    phase = (since % bias.PERIOD) / bias.PERIOD
    current = final * (1 - np.exp(-since / tau)) + final * ripple * (phase - 0.5)
    return {"time": list(time), "current": list(current), "ctl": [0.14] * len(time), "x": [0.175] * len(time)}


def test_a_known_settling_reads_its_time_and_current():
    found = bench.figures(table())
    assert found["bias_current_ua"] == pytest.approx(7.0, rel=1e-3)
    # within 1 % after tau ln(100), rounded up to a whole cycle
    expected = 100e-9 * math.log(100)
    assert found["bias_settle_ns"] == pytest.approx(expected * 1e9, abs=bias.PERIOD * 1e9)
    assert found["bias_ripple_pct"] == pytest.approx(2.0, rel=0.02)


def test_a_slower_start_reads_longer_in_both_orders():
    fast, slow = bench.figures(table(tau=50e-9)), bench.figures(table(tau=150e-9))
    assert slow["bias_settle_ns"] > 2 * fast["bias_settle_ns"]


def test_a_run_that_has_not_settled_fails():
    with pytest.raises(SimulationError, match="not settled"):
        bench.figures(table(tau=600e-9))


def test_a_run_with_no_current_fails():
    with pytest.raises(SimulationError, match="no current"):
        bench.figures(table(final=-1e-9))


def test_a_short_run_fails():
    with pytest.raises(SimulationError, match="too few"):
        bench.figures(table(stop=30e-9))


def test_the_deck_takes_the_stimulus(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "prelude", lambda cells, folder: [])
    text = bench.deck(tmp_path, 20e-9)
    assert f'.include "{(tmp_path / "stimulus.sp").resolve()}"' in text
    assert "pump_bias.sp" in text and ".param stop=2e-08" in text
    stimulus = (tmp_path / "stimulus.sp").read_text()
    assert stimulus.startswith("vclk clk_src 0 pwl(") and "vbias_mark bias_mark 0 pwl(" in stimulus

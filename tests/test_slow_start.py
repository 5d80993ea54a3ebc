import pytest

from analysis import fit, spice
from benches import logic, model

# the per-cycle clear and the qualifier window at tt, from the pump bench's clear run and the
# counter bench on the schematic (Design notes, Per-cycle clear and Qualifier window for a
# slow ring)
CLEAR = {"pfd_clear_ps": 68.90}
WINDOW = {"qualifier_window_frac": 0.724}

SLOW_PS = 50.0
CYCLES = 40


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The model at tt from the typed block figures, started 50 ps slow, before and after the repair."""
    folder = tmp_path_factory.mktemp("slow_start")
    table, pump, counter, sampler = logic.block_figures()
    vdd = spice.CORNERS["tt"]["vdd"]
    # the state that the model locks in from the typed figures at N = 20
    locked = {"band": 2, "icp_range": 3, "trim": 27, "start_error_ps": SLOW_PS}
    errors, vctrl = {}, {}
    # the typed figures carry the repair, so the run before it leaves both figures out
    pump = {name: value for name, value in pump.items() if name not in CLEAR}
    counter = {name: value for name, value in counter.items() if name not in WINDOW}
    for name, extra_pump, extra_counter in (("before", {}, {}), ("after", CLEAR, WINDOW)):
        params = fit.fit(table, pump | extra_pump, counter | extra_counter, sampler, vdd, repaired=name == "after")
        path = fit.write_params(params, folder / f"{name}.params")
        case = model.step_case(locked, 0.0, CYCLES, 1, False)
        _, rows = model.run(folder, path, case, name)
        after = [row for row in rows if row["cycle"] > model.LAUNCH_EDGE][:CYCLES]
        errors[name] = [row["error_ps"] for row in after]
        vctrl[name] = [row["vctrl"] for row in after]
    return errors, vctrl


def test_fit_passes_the_repair_figures_through():
    table, pump, counter, sampler = logic.block_figures()
    params = fit.fit(table, pump | CLEAR, counter | WINDOW, sampler, spice.CORNERS["tt"]["vdd"])
    assert params["pfd_clear_ps"] == CLEAR["pfd_clear_ps"]
    assert params["qualifier_window_frac"] == WINDOW["qualifier_window_frac"]
    with pytest.raises(ValueError):
        fit.fit(table, pump | {"pfd_clear_ps": -1.0}, counter, sampler, spice.CORNERS["tt"]["vdd"])
    # a bench that stops giving either figure fails the fit, never a detector without the repair
    for name in CLEAR:
        with pytest.raises(ValueError, match=name):
            fit.fit(table, {key: value for key, value in pump.items() if key != name}, counter | WINDOW, sampler,
                    spice.CORNERS["tt"]["vdd"])
    for name in WINDOW:
        with pytest.raises(ValueError, match=name):
            fit.fit(table, pump | CLEAR, {key: value for key, value in counter.items() if key != name}, sampler,
                    spice.CORNERS["tt"]["vdd"])


def test_slow_start_slips_without_the_repair(runs):
    # ref_q of one cycle pairs with fb_q of the next: UP for most of every reference period,
    # and vctrl rails
    errors, vctrl = runs[0]["before"], runs[1]["before"]
    assert len(errors) == CYCLES
    assert all(error is not None and error > 1000.0 for error in errors[-10:])
    assert min(vctrl[-10:]) > 0.69


def test_slow_start_recovers_with_the_repair(runs):
    errors, vctrl = runs[0]["after"], runs[1]["after"]
    assert len(errors) == CYCLES
    # as in the transistor deck started 50 ps slow (make slow50): the ring's own edge misses
    # the qualifier once, the clear ends that one saturated UP, and the ring comes back fast
    # (-302, -335, -265 ps on the schematic) and converges from there
    assert errors[0] is None and None not in errors[1:]
    assert -350.0 < errors[1] < -250.0
    assert all(abs(later) < abs(earlier) for earlier, later in zip(errors[2:12], errors[3:13]))
    assert max(abs(error) for error in errors[-10:]) < 3.0
    assert max(vctrl) < 0.45

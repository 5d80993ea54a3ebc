import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.spice import SimulationError  # noqa: E402
from benches import pump_bench  # noqa: E402

START, STOP = 10e-9, 10.2e-9


def ramp(change, slope=2e3, base=0.35):
    """vctrl with a steady drift and a step of change volts between START and STOP."""
    time = np.linspace(8e-9, 12e-9, 4001)
    values = base + slope * (time - 8e-9)
    inside = (time > START) & (time < STOP)
    values[inside] += change * (time[inside] - START) / (STOP - START)
    values[time >= STOP] += change
    return time, values


# steps on vctrl

@pytest.mark.parametrize("change", [1e-3, -1e-3, 12e-6])
def test_step_takes_out_the_drift(change):
    time, values = ramp(change)
    assert pump_bench.step(time, values, START, STOP) == pytest.approx(change, rel=1e-3, abs=1e-9)


def test_step_without_drift_correction_would_be_wrong():
    time, values = ramp(1e-3, slope=1e5)
    raw = np.interp(STOP + 0.5e-9, time, values) - np.interp(START - 0.2e-9, time, values)
    assert abs(raw - 1e-3) > 5e-5
    assert pump_bench.step(time, values, START, STOP) == pytest.approx(1e-3, rel=1e-3)


def test_drift_reads_the_slope():
    time, values = ramp(0.0, slope=-3e3)
    assert pump_bench.drift(time, values, START) == pytest.approx(-3e3, rel=1e-6)


def test_step_refuses_a_waveform_that_ends_early():
    time, values = ramp(1e-3)
    keep = time < STOP + 0.5e-9
    with pytest.raises(ValueError, match="does not cover"):
        pump_bench.step(time[keep], values[keep], START, STOP)


def test_step_refuses_an_event_that_stops_before_it_starts():
    time, values = ramp(1e-3)
    with pytest.raises(ValueError):
        pump_bench.step(time, values, STOP, START)


# charges and currents

def test_cf_from_the_known_charge():
    time, values = ramp(5e-3)
    events = [{"label": "calibration", "start": START, "stop": STOP}]
    table = {"time": time, "vctrl": values}
    charge = pump_bench.CALIBRATION_CURRENT * pump_bench.CALIBRATION_WIDTH
    assert pump_bench.calibrate_cf(table, events) == pytest.approx(charge / 5e-3, rel=1e-3)


def test_cf_refuses_a_step_of_the_wrong_sign():
    time, values = ramp(-5e-3)
    with pytest.raises(SimulationError):
        pump_bench.calibrate_cf({"time": time, "vctrl": values}, [{"label": "calibration", "start": START, "stop": STOP}])


def test_cf_needs_the_calibration_event():
    time, values = ramp(5e-3)
    with pytest.raises(SimulationError, match="calibration"):
        pump_bench.calibrate_cf({"time": time, "vctrl": values}, [{"label": "r0_zero", "start": START, "stop": STOP}])


def test_pump_currents_from_known_charges():
    charges = {"zero": 50e-18, "up": 50e-18 + 30e-6 * 100e-12, "dn": 50e-18 - 27e-6 * 100e-12}
    up, dn = pump_bench.pump_currents(charges)
    assert up == pytest.approx(30e-6)
    assert dn == pytest.approx(27e-6)


def test_pump_currents_refuse_swapped_pulses():
    charges = {"zero": 0.0, "up": -3e-15, "dn": 3e-15}
    with pytest.raises(SimulationError, match="wrong sign"):
        pump_bench.pump_currents(charges)


def test_pump_currents_need_every_event():
    with pytest.raises(KeyError):
        pump_bench.pump_currents({"zero": 0.0, "up": 3e-15})


def test_mismatch_is_symmetric():
    assert pump_bench.mismatch_pct(30e-6, 27e-6) == pytest.approx(200 * 3 / 57)
    assert pump_bench.mismatch_pct(27e-6, 30e-6) == pytest.approx(200 * 3 / 57)


def test_spread_in_either_order():
    assert pump_bench.spread_pct([27e-6, 30e-6, 33e-6]) == pytest.approx(10.0)
    assert pump_bench.spread_pct([33e-6, 30e-6, 27e-6]) == pytest.approx(10.0)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert pump_bench.worst([1.0, -3.0, 2.0]) == -3.0
    assert pump_bench.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert pump_bench.worst([-1.0, 4.0]) == 4.0
    with pytest.raises(ValueError):
        pump_bench.worst([])


def test_pulse_errors_against_icp_times_width():
    events = [{"label": "held", "lead": 200e-12}, {"label": "first", "lead": -40e-12},
              {"label": "long0", "lead": -400e-12}]
    pump = {"levels": [0.15, 0.35, 0.55], "dn": [40e-6, 38e-6, 36e-6]}
    vctrl = {"held": 0.55, "first": 0.55, "long0": 0.45}
    charges = {"held": 0.0, "first": -36e-6 * 40e-12 * 1.05, "long0": -37e-6 * 400e-12 * 0.98}
    rows = pump_bench.pulse_errors(charges, events, vctrl, pump)
    assert [row["label"] for row in rows] == ["first", "long0"]
    assert rows[0]["error_pct"] == pytest.approx(5.0)
    assert rows[1]["error_pct"] == pytest.approx(-2.0)


def test_pulse_errors_refuse_an_up_pulse():
    events = [{"label": "long0", "lead": 200e-12}]
    with pytest.raises(SimulationError, match="not a DN pulse"):
        pump_bench.pulse_errors({"long0": 1e-15}, events, {"long0": 0.3}, {"levels": [0.15, 0.55], "dn": [1e-5, 1e-5]})


def test_interpolate_in_any_order():
    assert pump_bench.interpolate([0.55, 0.15, 0.35], [3.0, 1.0, 2.0], 0.45) == pytest.approx(2.5)


# reset pulse

def pulse_table(vdd=0.7):
    time = np.linspace(0, 1e-9, 10001)

    def square(rise, fall, high=True):
        wave = np.where((time >= rise) & (time < fall), vdd, 0.0)
        return wave if high else vdd - wave

    return {"time": time, "up": square(0.30e-9, 0.345e-9), "dn": square(0.31e-9, 0.345e-9),
            "upb": square(0.30e-9, 0.345e-9, False), "dnb": square(0.312e-9, 0.346e-9, False)}


def test_reset_pulse_from_the_later_rise_to_the_earlier_fall():
    result = pump_bench.reset_pulse(pulse_table(), {"start": 0.25e-9}, 0.7)
    assert result["pulse"] == pytest.approx(35e-12, abs=0.2e-12)
    assert result["delay"] == pytest.approx(50e-12, abs=0.2e-12)
    assert result["pair_skew"] == pytest.approx(2e-12, abs=0.2e-12)
    assert result["output_skew"] == pytest.approx(10e-12, abs=0.2e-12)


def test_reset_pulse_needs_both_edges():
    table = pulse_table()
    table["dn"] = np.zeros_like(table["dn"])
    with pytest.raises(SimulationError, match="crossings"):
        pump_bench.reset_pulse(table, {"start": 0.25e-9}, 0.7)


# stimulus

def test_compare_puts_fb_after_ref_for_an_up_pulse():
    schedule = pump_bench.Schedule({net: 0 for net in pump_bench.CONTROLS})
    schedule.wait(5e-9)
    schedule.compare(100e-12, "up")
    schedule.compare(-100e-12, "dn")
    (ref_up, fb_up), (ref_dn, fb_dn) = schedule.edges
    assert fb_up - ref_up == pytest.approx(100e-12)
    assert ref_dn - fb_dn == pytest.approx(100e-12)
    assert schedule.events[1]["start"] == pytest.approx(fb_dn)


def test_every_comparison_is_cleared_half_a_period_after_its_ref_edge():
    schedule = pump_bench.Schedule({net: 0 for net in pump_bench.CONTROLS})
    schedule.wait(5e-9)
    schedule.compare(100e-12, "up")
    schedule.compare(-100e-12, "dn")
    schedule.lone_ref("lone")
    refs = [ref for ref, _ in schedule.edges]
    assert schedule.rises == refs
    assert schedule.clears == pytest.approx([ref + pump_bench.CLEAR_AFTER for ref in refs])
    # each event runs on to its clear, so the clear's charge is counted with it
    assert [event["stop"] for event in schedule.events] == schedule.clears


def test_compare_refuses_a_spacing_that_cuts_into_its_clear():
    schedule = pump_bench.Schedule({net: 0 for net in pump_bench.CONTROLS})
    with pytest.raises(ValueError, match="needs"):
        schedule.compare(0.0, "zero", spacing=2e-9)


def test_every_window_and_start_event_has_the_clear():
    schedules = [pump_bench.window_schedule(level, icp_range) for level in pump_bench.LEVELS
                 for icp_range in pump_bench.RANGES] + [pump_bench.start_schedule(), pump_bench.clear_schedule()]
    for schedule in schedules:
        assert len(schedule.clears) == len(schedule.edges) > 0
        pump_bench.clock_lines(schedule.rises, schedule.clears)


def test_clock_rises_and_falls_in_turn():
    lines = pump_bench.clock_lines([1e-9, 5e-9], [3e-9, 7e-9])
    words = lines[0].split("pwl(")[1].rstrip(")").split()
    assert words[:2] == ["0", "0"]
    assert words[2:6] == ["9.8e-10", "0", "1e-09", "{vdd}"]
    assert words[6:10] == ["2.98e-09", "{vdd}", "3e-09", "0"]
    assert lines[2].endswith("ref_clk INVx2_ASAP7_75t_R")
    with pytest.raises(ValueError):
        pump_bench.clock_lines([1e-9, 2e-9], [3e-9, 7e-9])
    with pytest.raises(ValueError):
        pump_bench.clock_lines([1e-9], [])


def test_mark_spans_merge_and_cover_each_edge():
    lines = pump_bench.mark_lines([1e-9, 1.1e-9, 3e-9])
    words = lines[0].split("pwl(")[1].rstrip(")").split()
    times = [float(word) for word in words[0::2]][1:]
    assert min(times) == pytest.approx(1e-9 + pump_bench.MARK_SPAN[0])
    assert max(times) == pytest.approx(3e-9 + pump_bench.MARK_SPAN[1])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert not any(1.5e-9 < moment < 2.9e-9 for moment in times)


def test_controls_change_through_a_source_impedance():
    lines = pump_bench.control_lines("p0", [(0.0, 1), (2e-9, 0)])
    assert lines[0].startswith("vs_p0 p0_src 0 pwl(0 {vdd} 2e-09 {vdd} 2.02e-09 0)")
    assert lines[1] == "rs_p0 p0_src p0 1k"


# enable

def settling(error_start, static=0.0):
    time = np.linspace(0, 100e-9, 1001)
    vctrl = np.full_like(time, 0.35)
    dump = 0.35 + 0.2 * np.exp(-time / 5e-9)
    rep = 0.35 + static - error_start * np.exp(-time / 8e-9)
    return {"time": time, "vctrl": vctrl, "dump": dump, "rep": rep}


def test_settle_time_waits_for_the_slower_node():
    table = settling(0.3)
    expected = 8e-9 * np.log(0.3 / pump_bench.ENABLE_TOLERANCE)
    assert pump_bench.settle_time(table, 1e-9) == pytest.approx(expected - 1e-9, abs=0.2e-9)
    swapped = dict(table, dump=table["rep"], rep=table["dump"])
    assert pump_bench.settle_time(swapped, 1e-9) == pytest.approx(expected - 1e-9, abs=0.2e-9)


def test_settle_time_ignores_a_static_offset():
    expected = 8e-9 * np.log(0.3 / pump_bench.ENABLE_TOLERANCE)
    assert pump_bench.settle_time(settling(0.3, static=-3e-3), 1e-9) == pytest.approx(expected - 1e-9, abs=0.2e-9)


def test_settle_time_fails_when_the_pump_never_settles():
    table = settling(0.3)
    table["rep"] = table["rep"] + 0.02 * np.sin(table["time"] / 3e-9)
    with pytest.raises(SimulationError, match="not settled"):
        pump_bench.settle_time(table, 1e-9)


def test_code_32_is_read_after_a_code_change_at_every_range():
    for icp_range in pump_bench.RANGES:
        labels = [event["label"] for event in pump_bench.window_schedule("mid", icp_range).events]
        codes = [label for label in labels if label.startswith("code")]
        # the first event follows the PFD's release, so code 32 comes again last of the codes
        assert labels[0] == "zero"
        assert codes[-1] == "code32" and codes.count("code32") == 1
        assert labels.index("code32") < labels.index("up")
    labels = [event["label"] for event in pump_bench.window_schedule("top", 0).events]
    assert not [label for label in labels if label.startswith("code")]



# figures from synthetic window runs

CF = 1.0e-12
VDD = 0.7


def pulse_wave(time, rise, fall):
    return np.where((time > rise) & (time < fall), VDD, 0.0)


def window_run(icp_range, currents, offset_s, step_s):
    """A window run whose vctrl steps by the charge each event should carry.

    Coincident events at code c carry Icp (offset_s + (c - 32) step_s), the UP and DN events
    that plus or minus Icp times the pulse, and the calibration its known charge.
    """
    schedule = pump_bench.window_schedule("mid", icp_range)
    up, dn = currents[icp_range]
    icp = 0.5 * (up + dn)
    zero = icp * offset_s
    charges = {"zero": zero, "up": zero + up * pump_bench.PULSE, "dn": zero - dn * pump_bench.PULSE,
               "calibration": pump_bench.CALIBRATION_CURRENT * pump_bench.CALIBRATION_WIDTH}
    time = np.arange(0.0, schedule.time, 5e-12)
    vctrl = np.full_like(time, 0.35)
    for event in schedule.events:
        label = event["label"]
        charge = charges[label] if label in charges else icp * (offset_s + (int(label[4:]) - 32) * step_s)
        inside = (time - event["start"]) / (event["stop"] - event["start"])
        vctrl += charge / CF * np.clip(inside, 0.0, 1.0)
    first = schedule.events[0]["start"]
    table = {"time": time, "vctrl": vctrl, "up": pulse_wave(time, first + 80e-12, first + 120e-12),
             "dn": pulse_wave(time, first + 82e-12, first + 121e-12),
             "upb": VDD - pulse_wave(time, first + 81e-12, first + 119e-12),
             "dnb": VDD - pulse_wave(time, first + 83e-12, first + 122e-12)}
    return {"table": table, "events": schedule.events}


def test_figures_known_currents_offset_and_trim_step():
    currents = {0: (20e-6, 21e-6), 1: (28e-6, 27e-6), 2: (40e-6, 41e-6), 3: (56e-6, 55e-6)}
    windows = {("mid", icp_range): window_run(icp_range, currents, 0.5e-12, 0.3e-12) for icp_range in pump_bench.RANGES}
    result, rows, cf = pump_bench.figures({"vdd": VDD}, windows, None, 0.0, 0.01, None, ("mid",))
    assert cf == pytest.approx(CF, rel=1e-3)
    for icp_range, (up, dn) in currents.items():
        assert result[f"icp_up_r{icp_range}_ua"] == pytest.approx(up * 1e6, rel=1e-3)
        assert result[f"icp_dn_r{icp_range}_ua"] == pytest.approx(dn * 1e6, rel=1e-3)
        assert result[f"pump_offset_r{icp_range}_ps"] == pytest.approx(0.5, rel=1e-3)
        assert result[f"trim_step_r{icp_range}_ps"] == pytest.approx(0.3, rel=1e-3)
    assert result["pfd_reset_ps"] == pytest.approx(38.0, abs=6.0)
    assert result["trim_step_min_ps"] == pytest.approx(0.3, rel=1e-3)
    assert result["trim_step_max_ps"] == pytest.approx(0.3, rel=1e-3)


def test_figures_need_every_code():
    currents = {icp_range: (30e-6, 30e-6) for icp_range in pump_bench.RANGES}
    windows = {("mid", icp_range): window_run(icp_range, currents, 0.5e-12, 0.3e-12) for icp_range in pump_bench.RANGES}
    windows["mid", 1]["events"] = [event for event in windows["mid", 1]["events"] if event["label"] != "code63"]
    with pytest.raises(KeyError):
        pump_bench.figures({"vdd": VDD}, windows, None, 0.0, 0.01, None, ("mid",))

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.spice import ROOT, SimulationError  # noqa: E402
from benches import detector_bench as bench  # noqa: E402

PLACED = ["xrefbuf", "xcount", "xpfd", "xpbias", "xpump", "xtrim", "xfilter", "xsampler", "xcheck", "xwindow", "xtimer"]
# the ring, divider and output buffer are the core's other instances
LEFT_OUT = {"xring", "xdiv", "xout"}
VDD = 0.7
# settled pump_bias nodes, so that no test runs the bias
BIAS = {"ctl": 0.1, "x": 0.17}


def instances(text):
    """{instance name: its line with whitespace made single}, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = " ".join(words)
    return found


def core_instances():
    text = (ROOT / "spice" / "mdll_core.sp").read_text()
    body = text.split(".subckt mdll_core", 1)[1].split(".ends", 1)[0]
    return instances(body.split("\n", 2)[2])


def test_deck_places_blocks_as_the_core():
    core = core_instances()
    deck = instances(bench.DECK.read_text())
    assert set(core) - LEFT_OUT == set(PLACED)
    for name in PLACED:
        assert deck.get(name) == core[name], f"{name} differs from mdll_core.sp"


def test_placement_check_catches_a_drift():
    core = core_instances()
    drifted = instances(bench.DECK.read_text().replace("xsampler ref fb early", "xsampler fb ref early"))
    assert drifted["xsampler"] != core["xsampler"]


def test_every_variant_changes_the_deck(tmp_path):
    values = {"name": "tt", "vdd": VDD, "bias": BIAS}
    leads = bench.schedule("step")
    _, base = bench.deck(tmp_path, "base", leads, values)
    for variant in bench.VARIANTS:
        _, text = bench.deck(tmp_path, variant, leads, values, [variant])
        stimulus = (tmp_path / f"{variant}_stimulus.sp").read_text()
        assert text != base or "rs_pfd_reset pfd_reset_src pfd_reset 1\n" in stimulus
    with pytest.raises(ValueError):
        bench.deck(tmp_path, "bad", leads, values, ["ring"])


def test_ring_edges_follow_the_leads():
    leads = [0.0, 5e-12, -7e-12]
    refs, nodes = bench.ring_times(leads, bench.RING["ss"] | {"offset": 0.0})
    rises = np.asarray(nodes["fb"][0])
    for ref, lead in zip(refs[1:], leads):
        nearest = rises[np.argmin(np.abs(rises - ref))]
        assert nearest - ref == pytest.approx(lead, abs=1e-15)
    # N edges from one comparison to the next, the own edge last
    assert np.count_nonzero((rises > refs[1] + 50e-12) & (rises <= refs[2] + leads[1])) == bench.N


def pulse(time, rise, fall, edge=4e-12):
    return VDD * np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((fall - time) / edge + 0.5, 0, 1)


def synthetic(leads, dn_delay=120e-12, up_delay=122e-12, width=35e-12, current=20e-6):
    """ref, fb, ref_q, fb_q, up and dn with known delays; the net width flows into vctrl."""
    refs = [1e-9 + index * bench.TREF for index in range(len(leads) + 1)]
    time = np.arange(0, refs[-1] + 4e-9, 0.5e-12)
    table = {name: np.zeros_like(time) for name in bench.RECORDED}
    for ref, lead in zip(refs[1:], leads):
        fb = ref + lead
        table["ref"] += pulse(time, ref, ref + 100e-12)
        table["fb"] += pulse(time, fb, fb + 60e-12)
        table["ref_q"] += pulse(time, ref + 21e-12, ref + 150e-12)
        table["fb_q"] += pulse(time, fb + 20e-12, fb + 80e-12)
        last = max(ref, fb) + 21e-12
        table["up"] += pulse(time, ref + 21e-12 + up_delay, last + up_delay + width)
        table["dn"] += pulse(time, fb + 20e-12 + dn_delay, last + up_delay + width)
        up_end, dn_end = last + up_delay + width, last + up_delay + width
        net = (up_end - ref - 21e-12 - up_delay) - (dn_end - fb - 20e-12 - dn_delay)
        start = ref + 200e-12
        table["charge_current"] += np.where((time >= start) & (time < start + 1e-9), current * net / 1e-9, 0.0)
    return refs, {"time": list(time)} | {name: list(values) for name, values in table.items()}


def test_comparisons_read_known_delays():
    leads = [0.0, 6e-12, -10e-12]
    refs, table = synthetic(leads)
    rows = bench.comparisons(table, refs, leads, VDD)
    for row, lead in zip(rows, leads):
        assert row["lead_ps"] == pytest.approx(lead * 1e12 - 1, abs=0.01)
        assert row["up_rise_ps"] == pytest.approx(122, abs=0.01)
        assert row["dn_rise_ps"] == pytest.approx(120, abs=0.01)
        net = row["lead_ps"] + 120 - 122
        assert row["net_width_ps"] == pytest.approx(net, abs=0.02)
        # 20 uA for a nanosecond a picosecond of net width, 20 aC a picosecond
        assert row["charge_aC"] == pytest.approx(20 * net, abs=0.5)
    figures = bench.summary(rows, skip=0)
    assert figures["dn_rise_spread_ps"] == pytest.approx(0, abs=0.01)


def test_summary_reads_a_delay_that_grows():
    rows = [{"lead_ps": lead, "up_rise_ps": 122.0, "dn_rise_ps": 120.0 + max(0.0, lead - 3) * 0.8,
             "charge_aC": 50.0 * lead} for lead in (-20, -5, 0, 5, 20)]
    figures = bench.summary(rows, skip=0)
    assert figures["dn_rise_spread_ps"] == pytest.approx(13.6)
    assert figures["up_rise_spread_ps"] == 0
    assert figures["charge_gain_up_aC_per_ps"] == pytest.approx(50)
    assert figures["charge_gain_dn_aC_per_ps"] == pytest.approx(50)


def test_a_missed_capture_is_counted():
    leads = [0.0, 6e-12, 3e-12]
    refs, table = synthetic(leads)
    time = np.asarray(table["time"])
    table["dn"] = list(np.where((time > refs[2] - 0.1e-9) & (time < refs[2] + 1e-9), 0.0, table["dn"]))
    rows = bench.comparisons(table, refs, leads, VDD)
    assert np.isnan(rows[1]["dn_rise_ps"]) and np.isfinite(rows[2]["dn_rise_ps"])
    assert rows[1]["net_width_ps"] == pytest.approx(rows[1]["up_fall_ps"] - rows[1]["up_rise_ps"])
    assert bench.summary(rows, skip=0)["missed_captures"] == 1


def test_a_missing_edge_fails():
    leads = [0.0, 6e-12]
    refs, table = synthetic(leads)
    table["fb_q"] = [0.0] * len(table["fb_q"])
    with pytest.raises(SimulationError):
        bench.comparisons(table, refs, leads, VDD)
    refs, table = synthetic(leads)
    table["up"] = [0.0] * len(table["up"])
    table["dn"] = [0.0] * len(table["dn"])
    with pytest.raises(SimulationError):
        bench.comparisons(table, refs, leads, VDD)
    with pytest.raises(SimulationError):
        bench.summary([], skip=0)


def test_schedules():
    assert len(bench.schedule("history")) == 49
    sweep = bench.schedule("sweep")
    assert min(sweep) == pytest.approx(-3e-12) and max(sweep) == pytest.approx(3e-12)
    signoff = bench.schedule("signoff")
    assert min(signoff) == pytest.approx(-20e-12) and max(signoff) == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        bench.schedule("none")


def test_summary_reads_the_charge_step_where_up_and_dn_swap():
    # the PFD's own offset puts zero net width at +0.8 ps of lead; 20 aC a ps of net width,
    # with 34 aC more once UP comes first
    leads = [-2.0, -1.0, -0.5, 0.0, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0]
    rows = [{"lead_ps": lead, "net_width_ps": lead - 0.8, "up_rise_ps": 61.0, "dn_rise_ps": 60.2,
             "charge_aC": 20.0 * (lead - 0.8) + (34.0 if lead > 0.8 else 0.0)} for lead in leads]
    assert bench.summary(rows, skip=0)["swap_step_aC"] == pytest.approx(34.0)
    # one straight line has no step
    for row in rows:
        row["charge_aC"] = 20.0 * row["net_width_ps"]
    assert bench.summary(rows, skip=0)["swap_step_aC"] == pytest.approx(0.0, abs=1e-9)
    # too few widths on one side: no figure
    assert "swap_step_aC" not in bench.summary(rows[:7], skip=0)


def test_zero_schedule_crosses_the_swap_from_both_sides():
    # at ff the net width is about the lead less 0.87 ps
    widths = [lead * 1e12 - 0.87 for lead in bench.schedule("zero")[2:]]
    assert sum(1 for width in widths if 0.1 <= width <= bench.ZERO_SPAN) >= 3
    assert sum(1 for width in widths if -bench.ZERO_SPAN <= width <= -0.1) >= 3


def test_max_step_reaches_the_deck(tmp_path):
    values = {"name": "ff", "vdd": 0.7, "bias": BIAS}
    _, text = bench.deck(tmp_path, "d", bench.schedule("zero"), values, max_step=1e-12)
    assert ".param max_step=1e-12" in text


def test_options_reach_the_option_line(tmp_path):
    values = {"name": "ff", "vdd": 0.7, "bias": BIAS}
    _, text = bench.deck(tmp_path, "d", bench.schedule("zero"), values, options=["xmu=0.4", "trtol=1"])
    assert ".option method=trap xmu=0.4 trtol=1 " in text
    _, text = bench.deck(tmp_path, "d", bench.schedule("zero"), values, options=["method=gear"])
    assert ".option method=gear abstol" in text and "method=trap" not in text
    _, text = bench.deck(tmp_path, "d", bench.schedule("zero"), values)
    assert "xmu=" not in text


def test_fine_windows_place_corners_after_each_ref():
    line, = bench.fine_windows([1e-9, 5e-9], (40e-12, 60e-12, 10e-12))
    times = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()[::2]]
    assert times == pytest.approx([0, 1.04e-9, 1.05e-9, 1.06e-9, 5.04e-9, 5.05e-9, 5.06e-9])

import numpy as np
import pytest

from benches import select_counter_bench as bench

PERIOD = 200e-12
MUX = 15e-12


def free_clock(n, cycles, moved_count=None, moved_by=0.0):
    """fb, mux and ring_div rising edges of a free-running ring, launched at count 0.

    The period that starts at moved_count is longer by moved_by in every count cycle.
    """
    fb, time = [], 1e-9
    for index in range(n * cycles + 1):
        fb.append(time)
        time += PERIOD + (moved_by if index % n == moved_count else 0.0)
    clk = [edge + MUX for edge in fb]
    ring_div = [clk[index] + 30e-12 for index in range(0, len(clk), n)]
    return fb, clk, ring_div


def test_pattern_of_one_moved_period():
    fb, clk, ring_div = free_clock(20, 3, moved_count=7, moved_by=0.4e-12)
    readings = bench.period_by_count(fb, clk, ring_div, 20, 2, 3)
    assert len(readings) == 40
    assert readings[0][0] == 3
    assert dict(readings)[7] == pytest.approx(PERIOD + 0.4e-12)
    assert bench.pattern_pp(readings, 20) == pytest.approx(0.4e-12, abs=1e-16)
    assert bench.pattern_repeat(readings, 20) == pytest.approx(0.0, abs=1e-16)


def test_pattern_short_period_in_either_position():
    for count in (0, 19):
        fb, clk, ring_div = free_clock(20, 3, moved_count=count, moved_by=-0.25e-12)
        readings = bench.period_by_count(fb, clk, ring_div, 20, 2, 0)
        assert bench.pattern_pp(readings, 20) == pytest.approx(0.25e-12, abs=1e-16)


def test_repeat_sees_a_change_between_count_cycles():
    fb, clk, ring_div = free_clock(20, 3)
    fb = np.array(fb)
    fb[30:] += 0.3e-12
    clk = fb + MUX
    readings = bench.period_by_count(fb, clk, ring_div, 20, 2, 0)
    assert bench.pattern_repeat(readings, 20) == pytest.approx(0.3e-12, abs=1e-16)
    assert bench.pattern_pp(readings, 20) == pytest.approx(0.15e-12, abs=1e-16)


def test_drift_is_taken_out_before_the_pattern():
    fb, clk, ring_div = free_clock(20, 3, moved_count=4, moved_by=0.2e-12)
    fb = np.array(fb)
    fb += 0.5 * 0.01e-12 * np.arange(fb.size) ** 2
    readings = bench.period_by_count(fb, fb + MUX, ring_div, 20, 2, 0)
    steady, drift = bench.detrend(readings)
    assert drift == pytest.approx(39 * 0.01e-12, rel=1e-6)
    assert bench.pattern_pp(steady, 20) == pytest.approx(0.2e-12, abs=5e-15)
    assert bench.pattern_pp(readings, 20) > 0.23e-12


def test_missing_fb_edge_fails():
    fb, clk, ring_div = free_clock(20, 3)
    del fb[25]
    with pytest.raises(ValueError):
        bench.period_by_count(fb, clk, ring_div, 20, 2, 0)


def test_swapped_fb_edges_fail():
    fb, clk, ring_div = free_clock(20, 3)
    fb[10], fb[11] = fb[11], fb[10]
    with pytest.raises(ValueError):
        bench.period_by_count(fb, clk, ring_div, 20, 2, 0)


def test_ring_div_at_the_wrong_count_fails():
    fb, clk, ring_div = free_clock(20, 3)
    ring_div[1] = clk[21] + 30e-12
    with pytest.raises(ValueError):
        bench.count_marks(clk, ring_div, 20)
    with pytest.raises(ValueError):
        bench.count_marks(clk, [], 20)


def injected_run(n=12, slow=8e-12, fast=20e-12):
    """Edges of an injected run: launch, a cycle ending slow, then one ending fast."""
    half = 2 * (n // 4)
    launches = [1e-9]
    launches.append(launches[-1] + n * PERIOD - slow)
    launches.append(launches[-1] + n * PERIOD + fast)
    found = {key: [] for key in ("clk_up", "fb_up", "fb_down", "sel_up", "sel_down", "ref_q_up", "ring_div_up",
                                 "ring_div_down", "fb_q_up", "qual_en_down")}
    for k, ref in enumerate(launches):
        start = ref + MUX
        ring = [start + j * PERIOD for j in range(n)]
        if k == len(launches) - 1:
            ring = ring[:2]
        found["clk_up"] += ring
        found["fb_up"] += [edge - MUX for edge in ring[1:]]
        found["fb_down"] += [edge + 0.43 * PERIOD - MUX for edge in ring]
        found["sel_down"].append(ref + 40e-12)
        found["ref_q_up"].append(ref + 20e-12)
        if k > 0:
            own = launches[k - 1] + MUX + n * PERIOD - MUX
            found["fb_up"].append(own)
            found["fb_q_up"].append(own + 20.5e-12)
            found["qual_en_down"].append(start + 0.7 * PERIOD)
        if k < len(launches) - 1:
            found["sel_up"].append(ring[-1] + 0.6 * PERIOD)
            found["ring_div_up"].append(ring[0] + 30e-12)
            found["ring_div_down"].append(ring[half] + 30e-12)
    return {key: sorted(value) for key, value in found.items()}, launches


def test_injected_run_known_answers():
    found, launches = injected_run()
    errors, cycles = bench.check_injection(found, 12, launches)
    assert errors == 0
    assert len(cycles) == 2
    slow, fast = cycles
    assert slow["own_s"] == pytest.approx(8e-12)
    assert slow["sel_delay"] == pytest.approx(40e-12)
    assert slow["margin_own"] == pytest.approx(32e-12)
    assert fast["own_s"] == pytest.approx(-20e-12)
    assert fast["margin_own"] == pytest.approx(40e-12)
    # fb falls 0.43 of a period after the edge it follows, the later of ref and the own edge
    assert slow["margin_fb"] == pytest.approx(0.43 * PERIOD - 40e-12)
    assert fast["margin_fb"] == pytest.approx(0.43 * PERIOD - 40e-12)
    assert slow["skew"] == pytest.approx(-0.5e-12)
    assert slow["period"] == pytest.approx(PERIOD)
    # the fb qualifier closes 0.7 of a period after the injected edge, before fb rises again
    assert slow["window"] == pytest.approx(0.7 * PERIOD)
    assert slow["window_margin"] == pytest.approx(0.3 * PERIOD - MUX)


def test_fb_qualifier_closing_after_fb_rises_again_is_an_error():
    found, launches = injected_run()
    found["qual_en_down"] = [edge + 0.5 * PERIOD for edge in found["qual_en_down"]]
    errors, _ = bench.check_injection(found, 12, launches)
    assert errors == 2


def test_sel_falling_before_ref_is_an_error():
    found, launches = injected_run()
    found["sel_down"][1] = launches[1] - 5e-12
    errors, _ = bench.check_injection(found, 12, launches)
    assert errors >= 1


def test_swapped_sel_edges_are_an_error():
    found, launches = injected_run()
    found["sel_up"], found["sel_down"] = found["sel_down"][1:], found["sel_up"] + found["sel_down"][:1]
    errors, _ = bench.check_injection(found, 12, launches)
    assert errors == 2


def test_skew_sign_follows_the_late_qualifier():
    found, launches = injected_run()
    found["fb_q_up"] = [edge + 1e-12 for edge in found["fb_q_up"]]
    _, cycles = bench.check_injection(found, 12, launches)
    assert cycles[0]["skew"] == pytest.approx(-1.5e-12)
    found["ref_q_up"] = [edge + 3e-12 for edge in found["ref_q_up"]]
    _, cycles = bench.check_injection(found, 12, launches)
    assert cycles[0]["skew"] == pytest.approx(1.5e-12)


def test_missing_ring_edge_is_a_count_error():
    found, launches = injected_run()
    del found["clk_up"][5]
    errors, _ = bench.check_injection(found, 12, launches)
    assert errors == 1


def test_ring_div_at_a_wrong_count_is_an_error():
    found, launches = injected_run(n=14)
    errors, _ = bench.check_injection(found, 14, launches)
    assert errors == 0
    found["ring_div_down"] = [edge + PERIOD for edge in found["ring_div_down"]]
    errors, _ = bench.check_injection(found, 14, launches)
    assert errors == 2


def test_reference_edge_not_injected_fails():
    found, launches = injected_run()
    found["clk_up"] = [edge for edge in found["clk_up"] if not launches[1] <= edge < launches[1] + 100e-12]
    with pytest.raises(ValueError):
        bench.check_injection(found, 12, launches)
    with pytest.raises(ValueError):
        bench.check_injection(found, 13, launches)


def test_summary_picks_the_worst_in_either_order():
    first = {"period": 200e-12, "own_s": 8e-12, "sel_delay": 40e-12, "margin_own": 30e-12, "margin_fb": 25e-12,
             "skew": 4.9e-12, "window": 150e-12, "window_margin": 40e-12}
    second = {"period": 160e-12, "own_s": -1e-12, "sel_delay": 38e-12, "margin_own": 35e-12, "margin_fb": 12e-12,
              "skew": -0.4e-12, "window": 112e-12, "window_margin": 45e-12}
    third = {"period": 160e-12, "own_s": 2e-12, "sel_delay": 38e-12, "margin_own": 35e-12, "margin_fb": 12e-12,
             "skew": -0.6e-12, "window": 120e-12, "window_margin": 38e-12}
    for cycles in ([first, second, third], [third, second, first]):
        figures = bench.summarise(cycles)
        assert figures["sel_delay_ps"] == pytest.approx(38)
        assert figures["sel_margin_own_edge_ps"] == pytest.approx(30)
        assert figures["sel_margin_own_edge_frac"] == pytest.approx(0.15)
        assert figures["sel_margin_fb_fall_ps"] == pytest.approx(12)
        assert figures["sel_margin_fb_fall_frac"] == pytest.approx(0.075)
        # the skew near lock is the mean of the cycles within 3 ps, the worst is kept apart
        assert figures["qualifier_skew_ps"] == pytest.approx(-0.5)
        assert figures["qualifier_skew_worst_ps"] == pytest.approx(4.9)
        assert figures["qualifier_window_ps"] == pytest.approx(112)
        assert figures["qualifier_window_frac"] == pytest.approx(0.7)
        assert figures["qualifier_window_margin_ps"] == pytest.approx(38)
    with pytest.raises(ValueError):
        bench.summarise([])
    with pytest.raises(ValueError, match="within 3 ps"):
        bench.summarise([first])


def test_device_count_follows_the_stage_instances():
    text = "\n".join([".subckt counter_stage clk d q", "N1 q d vss vss nmos_rvt", "N2 q d vdd vdd pmos_rvt", ".ends",
                      ".subckt select_counter a b", "N3 b a vss vss nmos_rvt", "x1 a b c counter_stage",
                      "x2 b a c counter_stage", "Cw_a a vss 1f", ".ends"])
    assert bench.counter_devices(text) == 5
    with pytest.raises(ValueError):
        bench.counter_devices(text.replace("counter_stage clk", "other clk"))


def memory_run(n, shifts, memory=lambda change: 0.3 * change, extra_at=None):
    """Mux rising edges of a ring launched at 1 ns and injected every n periods, each
    injected edge shifted by its entry of shifts from the ring's own; the period after an
    injected edge carries memory(shift). extra_at adds one ring edge in that cycle."""
    time, previous = 1e-9, None
    clk, injected = [], [time]
    for cycle, shift in enumerate([*shifts, None]):
        count = n + (1 if cycle == extra_at else 0) if shift is not None else 4
        for index in range(count):
            clk.append(time)
            time += PERIOD + (memory(previous) if index == 0 and previous is not None else 0.0)
        if shift is not None:
            time += shift
            injected.append(time)
            previous = shift
    return clk, injected


def test_memory_pairs_known_answers():
    clk, injected = memory_run(12, [-20e-12, 3e-12, 6e-12])
    pairs = bench.memory_pairs(clk, injected, 12)
    assert len(pairs) == 3
    for (change, after), shift in zip(pairs, [-20e-12, 3e-12, 6e-12]):
        assert change == pytest.approx(shift, abs=1e-16)
        assert after == pytest.approx(0.3 * shift, abs=1e-16)


def test_memory_pairs_refuse_a_miscounted_cycle():
    clk, injected = memory_run(12, [-20e-12, 3e-12, 6e-12], extra_at=2)
    with pytest.raises(bench.SimulationError, match="13 mux edges, not 12"):
        bench.memory_pairs(clk, injected, 12)


def test_memory_pairs_refuse_a_missing_injected_edge():
    clk, injected = memory_run(12, [-20e-12, 3e-12])
    injected[2] += 100e-12
    with pytest.raises(bench.SimulationError, match="no injected mux edge"):
        bench.memory_pairs(clk, injected, 12)


# the fit's cases alone

def fake_runs(monkeypatch, period=200e-12):
    """Stand-ins for the counter bench's runs that record what was run."""
    calls = []
    monkeypatch.setattr(bench, "pick", lambda folder, target, table, tolerance: (1, 0.35, period))

    def free_running(folder, name, n, band, vctrl, stop, max_step=bench.COARSE_STEP):
        calls.append((name, stop))
        launches = int(round((stop - bench.LAUNCH) / period))
        fb, clk, ring_div = free_clock(20, launches // 20 + 1)
        shift = bench.LAUNCH - clk[0]
        keep = lambda edges: [edge + shift for edge in edges if edge + shift < stop]  # noqa: E731
        return {"fb_up": keep(fb), "clk_up": keep(clk), "ring_div_up": keep(ring_div)}

    def injected_case(folder, name, n, band, vctrl, launch, offsets, kit_loads=False, max_step=bench.COARSE_STEP):
        calls.append((name, launch))
        cycle = {"period": period, "own_s": 1e-12, "sel_delay": 33e-12, "margin_own": 26e-12, "margin_fb": 38e-12,
                 "window": 145e-12, "window_margin": 40e-12, "case": name}
        return 0, [cycle | ({"skew": -0.6e-12} if kit_loads else {})]

    def memory_case(folder, band, vctrl, launch):
        calls.append(("n12_memory", launch))
        return [(d, 1.5e-12 + 1.6e-12 * (1 - np.exp(-d / 7e-12))) for d in (-5e-12, 0.0, 4e-12, 9e-12, 20e-12)]

    monkeypatch.setattr(bench, "free_running", free_running)
    monkeypatch.setattr(bench, "injected_case", injected_case)
    monkeypatch.setattr(bench, "memory_case", memory_case)
    monkeypatch.setattr(bench, "counter_devices", lambda: 141)
    return calls


def test_fit_form_runs_only_the_cases_the_fit_reads(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch)
    result = bench.measure(tmp_path, full=False)
    names = [name for name, _ in calls]
    assert sorted(names) == ["n12_memory", "n14_nominal", "pattern"]
    stop = dict(calls)["pattern"]
    assert stop == pytest.approx(bench.LAUNCH + bench.LAUNCH_PERIODS * 200e-12)
    # the launch periods place the cases as the long run would: N periods of the free ring
    assert dict(calls)["n14_nominal"] == pytest.approx(PERIOD, rel=1e-6)
    assert dict(calls)["n12_memory"] == pytest.approx(PERIOD, rel=1e-6)
    assert result["sel_delay_ps"] == pytest.approx(33.0)
    assert result["qualifier_skew_ps"] == pytest.approx(-0.6)
    assert result["inject_memory_tau_ps"] == pytest.approx(7.0, rel=0.05)
    assert "period_pattern_ps" not in result and "ring_fastest_ghz" not in result


def test_full_form_runs_the_pattern_and_every_case(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch)
    result = bench.measure(tmp_path, full=True)
    names = [name for name, _ in calls]
    for name in ("pattern", "fastest", "n14_nominal", "n20_nominal", "n12_fastest", "n20_fastest", "n12_stall", "n12_memory"):
        assert name in names
    stop = dict(calls)["pattern"]
    assert stop > bench.LAUNCH + (bench.SETTLE_PERIODS + 20 * bench.PATTERN_CYCLES) * 200e-12
    assert result["period_pattern_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["ring_nominal_ghz"] == pytest.approx(5.0, rel=1e-6)

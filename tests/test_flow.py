import pytest

from benches import flow

CASES = flow.ROOT / "tests" / "cases" / "flow"


def case(tmp_path, name, *swaps):
    text = (CASES / name).read_text()
    for old, new in swaps:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


# detailed router

def test_violations_after_the_last_iteration():
    assert flow.route_violations(CASES / "route.log") == 3


@pytest.mark.parametrize("name", ["route_garbled.log", "route_unfinished.log", "no_such.log"])
def test_a_bad_router_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / name)


# one corner's timing

def test_corner_figures_in_ns():
    figures = flow.corner_figures(CASES / "time_slow.log")
    assert figures["setup_ns"] == pytest.approx(0.123456)
    assert figures["hold_ns"] == pytest.approx(-0.0075)
    assert figures["cells_area"][0] == 1898
    assert figures["cells_area"][1] == pytest.approx(276.08)


def test_a_report_in_ns_gives_the_same_slack(tmp_path):
    path = case(tmp_path, "time_slow.log", (" time 1ps", " time 1ns"),
                ("worst slack max 123.456", "worst slack max 0.123456"), ("worst slack min -7.500", "worst slack min -0.0075"))
    figures = flow.corner_figures(path)
    assert figures["setup_ns"] == pytest.approx(0.123456)
    assert figures["hold_ns"] == pytest.approx(-0.0075)


def test_the_smaller_derate_is_taken_in_both_orders(tmp_path):
    # late 5 % and early 4 % as typed, then late 4 % and early 5 %
    assert flow.corner_figures(CASES / "time_slow.log")["derate_pct"] == pytest.approx(4.0)
    path = case(tmp_path, "time_slow.log", ("         2420.000   data arrival time", "         2416.000   data arrival time"),
                ("          288.000   data arrival time", "          285.000   data arrival time"))
    assert flow.corner_figures(path)["derate_pct"] == pytest.approx(4.0)


def test_no_derate_reads_zero(tmp_path):
    path = case(tmp_path, "time_slow.log", ("         2420.000   data arrival time", "         2400.000   data arrival time"),
                ("          288.000   data arrival time", "          300.000   data arrival time"))
    assert flow.corner_figures(path)["derate_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("swap", [
    ("worst slack max 123.456", "worst slack max 12.3.4"),
    ("worst slack min -7.500", ""),
    (" time 1ps", " time 1parsec"),
    ("derate path min without", "derate path min"),
    ("  Tie cell                                351      15.35", "  Tie cell                                some      15.35"),
    ("corner slow", ""),
])
def test_a_garbled_corner_log_fails(tmp_path, swap):
    with pytest.raises(flow.FlowError):
        flow.corner_figures(case(tmp_path, "time_slow.log", swap))


def test_a_missing_corner_log_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.corner_figures(tmp_path / "time_fast.log")


# printed figures

def test_the_smaller_corner_derate_is_printed_in_both_orders():
    slow = {"setup_ns": 0.1206, "hold_ns": 0.0552, "derate_pct": 5.0, "cells_area": (2661, 327.33)}
    fast = {"setup_ns": 0.4606, "hold_ns": 0.0163, "derate_pct": 4.2, "cells_area": (2661, 327.33)}
    for figures in ({"slow": slow, "fast": fast}, {"slow": fast, "fast": slow}):
        lines = flow.figures_text(0, figures).split("\n")
        assert "derate_pct = 4.20" in lines
    lines = flow.figures_text(2, {"slow": slow, "fast": fast}).split("\n")
    assert lines[:5] == ["route_violations = 2", "setup_slack_slow_ns = 0.1206", "hold_slack_slow_ns = 0.0552",
                         "setup_slack_fast_ns = 0.4606", "hold_slack_fast_ns = 0.0163"]

import pytest

from benches import logic

REGISTERS = logic.load_registers()

CASE = """
write NDIV 16
write CTRL start trim_en
poll STATUS lock=1 within 2500 as locked
read STATUS lock=1 lost=0
mark late
trace trim swing <= 1 from locked+10
trace lost = 0
trace state = locked from locked to late
"""

HEADER = ",".join(logic.TRACE_COLUMNS) + "\n"


def case(text=CASE):
    return logic.parse_case("example", text, REGISTERS)


def trace_text(rows):
    """rows of (cycle, state, trim, lock, lost), the other columns held still."""
    lines = [HEADER]
    for cycle, state, trim, lock, lost in rows:
        lines.append(f"{cycle},{cycle * 0.004:.3f},{state},3,0.35,1,{trim},0.1,0,{lock},{lost},0,64,0,0,0,0,0\n")
    return "".join(lines)


def write_trace(tmp_path, rows):
    path = tmp_path / "trace.csv"
    path.write_text(trace_text(rows))
    return logic.read_trace(path)


# register fields

def test_fields_encode_value_and_mask():
    assert REGISTERS["CTRL"].encode(["start", "trim_en"], 1) == (0x03, 0x03)
    assert REGISTERS["STATUS"].encode(["lock=1", "ref_lost"], 1) == (0x11, 0x11)
    assert REGISTERS["SEQUENCER"].encode(["state=locked"], 1) == (0x04, 0x07)
    assert REGISTERS["SEQUENCER"].encode(["state=pull_in"], 1) == (0x02, 0x07)
    assert REGISTERS["LOSS"].encode(["phase", "window=1"], 1) == (0x0C, 0x0C)
    assert REGISTERS["NDIV"].encode(["20"], 1) == (20, 0xFF)
    assert REGISTERS["TRIM"].encode(["0x20"], 1) == (32, 0xFF)


@pytest.mark.parametrize("register, words", [("STATUS", []), ("STATUS", ["nofield=1"]), ("STATUS", ["lock=2"]),
                                             ("STATUS", ["state=locked"]), ("SEQUENCER", ["state=9"]),
                                             ("SEQUENCER", ["state=parked"]), ("STATUS", ["256"])])
def test_fields_refuse_bad_values(register, words):
    with pytest.raises(logic.BenchError):
        REGISTERS[register].encode(words, 1)


def test_register_map_missing_or_garbled(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.load_registers(tmp_path / "none.toml")
    path = tmp_path / "registers.toml"
    path.write_text("[[register]]\nname = 'CTRL'\n")
    with pytest.raises(logic.BenchError):
        logic.load_registers(path)
    path.write_text("[[register]\n")
    with pytest.raises(logic.BenchError):
        logic.load_registers(path)


# case files

def test_case_becomes_steps_and_checks():
    parsed = case()
    assert parsed.steps[:2] == [(logic.OP_WRITE, 1, 16, 0, 0, 0), (logic.OP_WRITE, 0, 3, 0, 0, 0)]
    assert parsed.steps[2] == (logic.OP_POLL, 2, 0x01, 0x01, 2500, 0)
    assert parsed.steps[3] == (logic.OP_READ, 2, 0x03, 0x01, 1, 0)
    assert parsed.steps[4] == (logic.OP_MARK, 1000, 0, 0, 0, 0)
    assert parsed.marks == {"locked": 0, "late": 1000}
    assert [check.kind for check in parsed.trace_checks] == ["swing <=", "=", "="]
    assert parsed.trace_checks[0].start == ("locked", 10)
    assert parsed.trace_checks[2].value == 4
    assert int(parsed.overrides["stop_cycles"]) > 2500


def test_stick_holds_early_from_a_mark():
    parsed = case("mark before\nstick early=1 as stuck\nstick early=0 as freed\npin lock=0 within 200\n"
                  "trace lock = 0 from stuck+200\n")
    assert parsed.steps[1] == (logic.OP_STICK, 1, 1001, 0, 0, 0)
    assert parsed.steps[2] == (logic.OP_STICK, 0, 1002, 0, 0, 0)
    assert parsed.marks["stuck"] == 1001 and parsed.marks["freed"] == 1002
    assert parsed.trace_checks[0].start == ("stuck", 200)


def test_case_override_lines():
    parsed = case("set freq_scale = 3.0\nread STATUS search_failed=1 as failed_search\n")
    assert parsed.overrides["freq_scale"] == "3.0"
    assert logic.overrides_text(parsed).startswith("freq_scale = 3.0\nstop_cycles = ")
    assert parsed.named == {"failed_search": 0}


@pytest.mark.parametrize("text", [
    "write NOREG 3\n",
    "write CTRL\n",
    "read STATUS lock=1 lsot=0\n",
    "poll STATUS lock=1 2500\n",
    "poll STATUS lock=1 within soon\n",
    "run 0\n",
    "run ten\n",
    "set freq_scale 3\n",
    "set freq_scale = fast\n",
    "trace lock = 1 from nowhere\n",
    "trace nocolumn = 1\n",
    "trace trim swing < 1\n",
    "trace trim mean 1\n",
    "trace trim median <= 1\n",
    "trace lock = 1 after start\n",
    "jump 3\n",
    "ring_div_ppm 50000\n",
    "write CTRL start\n",
    "read STATUS lock=1 as a\nread STATUS lock=1 as a\n",
    "stick early=1\n",
    "stick early=2 as stuck\n",
    "stick late=1 as stuck\n",
    "stick early=1 as end\n",
    "mark stuck\nstick early=1 as stuck\n",
])
def test_case_refuses_garbled_lines(text):
    with pytest.raises(logic.BenchError):
        case(text)


def test_every_case_file_parses():
    cases = logic.load_cases(REGISTERS)
    names = {parsed.name for parsed in cases}
    assert {"lock_n12", "lock_n16", "lock_n20", "search_fails", "reset_values"} <= names
    assert sum("failed_search" in parsed.named for parsed in cases) == 1
    assert sum("failed_trim" in parsed.named for parsed in cases) == 1
    assert sum("lost_reference" in parsed.named for parsed in cases) == 1


# bench output

def test_output_read_in_full():
    parsed = case()
    results, marks, last = logic.read_output("check 0 pass 812 129\ncheck 1 fail 815 3\nmark 1000 816\ndone 5 900\n",
                                              parsed)
    assert results == {0: (True, 812, 129), 1: (False, 815, 3)}
    assert marks == {1000: 816}
    assert last == 900


@pytest.mark.parametrize("output", [
    "",
    "check 0 pass 812 129\ncheck 1 pass 815 1\nmark 1000 816\n",
    "check 0 pass 812 129\nmark 1000 816\ndone 5 900\n",
    "check 0 pass 812 129\ncheck 1 pass 815 1\ndone 4 900\n",
    "check 0 pass 812 129\ncheck 1 maybe 815 1\ndone 5 900\n",
    "check 0 pass 812 129\ncheck 1 pass 8x5 1\ndone 5 900\n",
    "check 0 pass 812 129\ncheck 0 pass 815 1\ndone 5 900\n",
    "check 0 pass 812 129\ncheck 7 pass 815 1\ndone 5 900\n",
    "check 0 pass 812 129\ncheck 1 pass 815 1\ndone 5\n",
    "error: bad step line 3\n",
    "%Error: model.sv:10: assertion failed\n",
])
def test_garbled_or_short_output_fails(output):
    with pytest.raises(logic.BenchError):
        logic.read_output(output, case())


# trace

def test_trace_read(tmp_path):
    trace = write_trace(tmp_path, [(0, 0, 32, 0, 0), (1, 1, 32, 0, 0)])
    assert trace["cycle"] == [0, 1]
    assert trace["state"] == [0, 1]


ROW = "0,0,3,0.35,1,32,0,0,0,0,0,64,0,0,0,0,0\n"


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER.replace("trim", "code") + "0," + ROW + "1," + ROW,
    HEADER + "0," + ROW + "1," + ROW.replace(",0\n", "\n"),
    HEADER + "0," + ROW + "1," + ROW.replace("0.35", "x"),
    HEADER + "0," + ROW + "1," + ROW.replace("0.35", "nan"),
    HEADER + "1," + ROW + "1," + ROW,
])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.read_trace(tmp_path / "trace.csv")


def locked_run(trims, lost=0):
    """800 cycles of search and trim, then lock with the given trim codes."""
    rows = [(cycle, 1, 32, 0, 0) for cycle in range(800)]
    rows += [(800 + index, 4, trim, 1, lost if index == len(trims) // 2 else 0) for index, trim in enumerate(trims)]
    return rows


OUTPUT = "check 0 pass 800 129\ncheck 1 pass 803 1\nmark 1000 1200\ndone 5 1299\n"


def test_judge_passes_a_clean_lock(tmp_path):
    trace = write_trace(tmp_path, locked_run([32, 33] * 250))
    assert logic.judge(case(), OUTPUT, trace) == ([], None)


@pytest.mark.parametrize("trims, lost, broken", [
    ([32, 34] * 250, 0, "trace trim swing"),
    ([34, 32] * 250, 0, "trace trim swing"),
    ([32, 33] * 250, 1, "trace lost = 0"),
])
def test_judge_catches_trace_misses(tmp_path, trims, lost, broken):
    trace = write_trace(tmp_path, locked_run(trims, lost))
    failures, _ = logic.judge(case(), OUTPUT, trace)
    assert len(failures) == 1 and failures[0].startswith(broken)


def test_judge_state_window_and_failed_poll(tmp_path):
    rows = locked_run([32] * 500)
    rows[1000] = (1000, 3, 32, 1, 0)
    trace = write_trace(tmp_path, rows)
    failures, _ = logic.judge(case(), OUTPUT, trace)
    assert len(failures) == 1 and failures[0].startswith("trace state = locked")

    failures, _ = logic.judge(case(), OUTPUT.replace("check 0 pass", "check 0 fail"), trace)
    assert failures[0].startswith("STATUS lock=1 within 2500")
    assert sum("window" in failure for failure in failures) == 2


def test_judge_seen_and_not_equal(tmp_path):
    trace = write_trace(tmp_path, locked_run([32] * 500))
    text = "read STATUS lock=1 as locked\ntrace state seen 4\ntrace state != 2\ntrace state seen 2\ntrace lock != 1\n"
    failures, _ = logic.judge(case(text), "check 0 pass 800 1\ndone 1 1299\n", trace)
    assert [failure.split(":")[0] for failure in failures] == ["trace state seen 2", "trace lock != 1"]


@pytest.mark.parametrize("test, passes", [
    ("trim mean >= 32.4", True), ("trim mean >= 32.6", False),
    ("trim mean <= 32.6", True), ("trim mean <= 32.4", False),
    ("trim min >= 32", True), ("trim min >= 33", False),
    ("trim max <= 33", True), ("trim max <= 32", False),
])
def test_judge_statistics_both_ways(tmp_path, test, passes):
    trace = write_trace(tmp_path, locked_run([32, 33] * 250))
    text = f"read STATUS lock=1 as locked\ntrace {test} from locked\n"
    failures, _ = logic.judge(case(text), "check 0 pass 800 1\ndone 1 1299\n", trace)
    assert (failures == []) == passes


def test_judge_flags_the_failed_search(tmp_path):
    trace = write_trace(tmp_path, [(cycle, 1, 32, 0, 0) for cycle in range(100)])
    text = "read STATUS search_failed=1 lock=0 as failed_search\ntrace lock = 0\n"
    assert logic.judge(case(text), "check 0 pass 90 4\ndone 1 95\n", trace) == ([], True)
    failures, flagged = logic.judge(case(text), "check 0 fail 90 0\ndone 1 95\n", trace)
    assert flagged is False and len(failures) == 1


def test_short_trace_fails(tmp_path):
    trace = write_trace(tmp_path, [(cycle, 1, 32, 0, 0) for cycle in range(90)])
    with pytest.raises(logic.BenchError, match="trace ends"):
        logic.judge(case("read STATUS lock=0\ntrace lock = 0\n"), "check 0 pass 9 0\ndone 1 95\n", trace)


def test_empty_window_fails(tmp_path):
    trace = write_trace(tmp_path, [(cycle, 1, 32, 0, 0) for cycle in range(100)])
    failures, _ = logic.judge(case("read STATUS lock=0\ntrace lock = 0 from start+500\n"), "check 0 pass 9 0\ndone 1 95\n",
                              trace)
    assert len(failures) == 1 and "no trace cycles" in failures[0]


# counts printed by other tools

def test_figure_reads_one_count():
    assert logic.figure("step x: pass\nbringup_failures = 2\n", "bringup_failures", "run") == 2


@pytest.mark.parametrize("output", ["", "bringup_failures = two\n", "bringup_failures = 1\nbringup_failures = 0\n",
                                    "bringup_failures = -1\n", "bringup_failures =\n"])
def test_figure_refuses_garbled_counts(output):
    with pytest.raises(logic.BenchError):
        logic.figure(output, "bringup_failures", "run")


# block figures for the fit

def test_block_figures_fit(tmp_path):
    table, pump, counter, sampler = logic.block_figures()
    assert table[7][0] == (0.15, pytest.approx(2.04333e9))
    assert pump["icp_up_r3_ua"] == pytest.approx(51.988) and pump["trim_step_r0_ps"] == pytest.approx(0.3324)
    params = logic.fit.read_params(logic.fitted_params(tmp_path))
    assert params["ring_band0_f4_ghz"] == pytest.approx(9.23822)
    assert params["icp_dn_r2_ua"] == pytest.approx(37.295)
    assert params["sel_delay_ps"] == pytest.approx(32.31)
    # the offset of each range and the signed idle leakage take over from the single figures
    assert params["pump_offset_r3_ps"] == pytest.approx(0.488) and params["pump_offset_r0_ps"] == pytest.approx(0.090)
    assert params["filter_leak_na"] < 0
    # the lock detector's typed figures pass through under their own names
    assert (params["window_high_v"], params["window_low_v"]) == (pytest.approx(0.54264), pytest.approx(0.14979))
    assert params["phase_check_late_ps"] == pytest.approx(17.03) and params["phase_check_early_ps"] == pytest.approx(19.03)
    assert params["ref_timer_trip_ns"] == pytest.approx(13.46)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("band3_ghz", "band9_ghz"),
    lambda text: text.replace("[3.20213, ", "["),
    lambda text: text.replace("trim_step_ps = [0.3324, 0.3248, 0.3179, 0.3095]", "trim_step_ps = [0.3324, 0.3248, 0.3179]"),
    lambda text: text.replace("sel_delay_ps = 32.31\n", ""),
    lambda text: text.replace("cf_pf = 2.0073", "cf_pf = -2.0073"),
    lambda text: text.replace("pfd_reset_ps = 37.72", "pfd_reset_ps = \"thirty-seven\""),
    lambda text: text.replace("[sampler]", "[sampler"),
    lambda text: text.replace("[lock_detector]", "[detector]"),
    lambda text: text.replace("window_low_v = 0.14979\n", ""),
    lambda text: text.replace("phase_check_early_ps = 19.03\n", ""),
    lambda text: text.replace("window_low_v = 0.14979", "window_low_v = 0.60"),
    lambda text: text.replace("phase_check_late_ps = 17.03", "phase_check_late_ps = 0"),
    lambda text: text.replace("ref_timer_trip_ns = 13.46\n", ""),
    lambda text: text.replace("ref_timer_trip_ns = 13.46", "ref_timer_trip_ns = -13.46"),
])
def test_garbled_block_figures_fail(tmp_path, change):
    path = tmp_path / "blocks.toml"
    path.write_text(change(logic.BLOCK_FIGURES.read_text()))
    with pytest.raises(logic.BenchError):
        logic.fitted_params(tmp_path, path)


def test_missing_block_figures_fail(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.fitted_params(tmp_path, tmp_path / "none.toml")


# tools and the whole bench

def test_tool_failures_raise(tmp_path):
    assert logic.run(["echo", "fine"], tmp_path, "echo", 10) == "fine\n"
    with pytest.raises(logic.BenchError, match="exited with 1"):
        logic.run(["false"], tmp_path, "false", 10)
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.run(["nokit-simulator"], tmp_path, "missing", 10)
    with pytest.raises(logic.BenchError, match="ran past"):
        logic.run(["sleep", "5"], tmp_path, "sleep", 0.2)


@pytest.mark.parametrize("missing", ["REGISTERS", "CASES", "BLOCK_FIGURES"])
def test_bench_fails_without_its_inputs(tmp_path, monkeypatch, capsys, missing):
    monkeypatch.setenv("MDLL_BUILD", str(tmp_path / "build"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic, missing, tmp_path / "none")
    assert logic.main([]) == 1
    output = capsys.readouterr()
    assert "failures =" not in output.out and "logic bench failed" in output.err

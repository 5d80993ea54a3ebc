import os
import subprocess
import sys
import textwrap

import pytest

from analysis import ledger, spice

BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n    pass\n"

BENCHES = [("ring", ["tt", "ss", "ff"]), ("loop", ["tt", "ss", "ff"]), ("logic", ["tt"])]


def write(runs, bench, corner, cpu_s, wall_s=100.0):
    folder = ledger.run_folder(runs, bench, corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ledger.RECORD).write_text(f"bench {bench} corner {corner} cpu_s {cpu_s} self_s 0 "
                                        f"children_s {cpu_s} wall_s {wall_s}\n")
    return folder


# records written at a bench's exit

def test_a_bench_records_itself_and_its_children(tmp_path):
    folder = tmp_path / "run"
    script = textwrap.dedent(f"""
        import subprocess, sys
        from analysis import spice
        spice.run_folder("loop")
        subprocess.run([sys.executable, "-c", {BURN.format(seconds=1.0)!r}], check=True)
        {BURN.format(seconds=0.5)!r}
        exec({BURN.format(seconds=0.5)!r})
    """)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="ss", PYTHONPATH=str(spice.ROOT))
    subprocess.run([sys.executable, "-c", script], check=True, env=environment, cwd=tmp_path)

    words = (folder / ledger.RECORD).read_text().split()
    values = dict(zip(words[0::2], words[1::2]))
    record = ledger.read_record(folder / ledger.RECORD)
    assert (record.bench, record.corner) == ("loop", "ss")
    assert float(values["children_s"]) >= 1.0
    assert float(values["self_s"]) >= 0.5
    assert 1.5 <= record.cpu_s < 2.5
    assert record.wall_s >= 1.5


def test_no_record_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("MDLL_BUILD", str(tmp_path))
    before = set(ledger._started)
    spice.run_folder("ledger_test")
    assert ledger._started == before


# reading records

GOOD = "bench loop corner tt cpu_s 90.5 self_s 0.5 children_s 90 wall_s 95\n"


def test_read_record(tmp_path):
    path = tmp_path / ledger.RECORD
    path.write_text(GOOD)
    assert ledger.read_record(path) == ledger.Record("loop", "tt", 90.5, 95.0)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "0 lines"),
    (GOOD + GOOD, "2 lines"),
    ("bench loop corner tt cpu_s 90.5 self_s 0.5 children_s 90\n", "not a line of"),
    ("bench loop corner tt cpu 90.5 self_s 0.5 children_s 90 wall_s 95\n", "not a line of"),
    ("bench loop corner tt cpu_s fast self_s 0.5 children_s 90 wall_s 95\n", "not a number"),
    ("bench loop corner tt cpu_s nan self_s 0.5 children_s 90 wall_s 95\n", "not a time"),
    ("bench loop corner tt cpu_s 90.5 self_s 0.5 children_s 90 wall_s -1\n", "not a time"),
    ("bench loop corner tt cpu_s 45 self_s 0.5 children_s 90 wall_s 95\n", "not self_s plus children_s"),
])
def test_a_missing_or_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / ledger.RECORD
    if text is not None:
        path.write_text(text)
    with pytest.raises(ledger.LedgerError, match=message):
        ledger.read_record(path)


@pytest.mark.parametrize("text", [None, "deck_point_ms 12 timepoints 0 cpu_s 10\n",
                                  "deck_point_ms 12 timepoints 1.5 cpu_s 10\n", "deck_point_ms 12 cpu_s 10\n"])
def test_a_missing_or_garbled_point_cost_fails(tmp_path, text):
    path = tmp_path / ledger.POINT_COST
    if text is not None:
        path.write_text(text)
    with pytest.raises(ledger.LedgerError):
        ledger.read_point_cost(path)


# the table

def test_the_table_sums_exactly(tmp_path):
    for bench, corners in BENCHES:
        for index, corner in enumerate(corners):
            write(tmp_path, bench, corner, {"ring": 60, "loop": 1200, "logic": 90}[bench] * (index + 1))
    rows, recorded, complete, rest = ledger.table(ledger.collect(tmp_path, BENCHES), BENCHES, 15000)
    assert rows == [("ring", {"tt": 1, "ss": 2, "ff": 3}, 6),
                    ("loop", {"tt": 20, "ss": 40, "ff": 60}, 120),
                    ("logic", {"tt": 1.5}, 1.5)]
    assert recorded == 127.5
    assert complete
    assert rest == 250 - 127.5


def test_a_missing_record_is_never_zero(tmp_path):
    for bench, corners in BENCHES:
        for corner in corners:
            write(tmp_path, bench, corner, 600)
    (ledger.run_folder(tmp_path, "loop", "ss") / ledger.RECORD).unlink()
    (ledger.run_folder(tmp_path, "ring", "ff") / ledger.RECORD).write_text("bench ring corner ff cpu_s 600\n")
    write(tmp_path, "loop", "ff", 600).joinpath(ledger.RECORD).write_text(GOOD.replace("loop", "ring"))
    found = ledger.collect(tmp_path, BENCHES)
    assert (found["loop", "ss"], found["ring", "ff"], found["loop", "ff"]) == ("missing", "garbled", "garbled")

    rows, recorded, complete, rest = ledger.table(found, BENCHES, 6000)
    assert rows[1] == ("loop", {"tt": 10, "ss": "missing", "ff": "garbled"}, None)
    assert recorded == 40
    assert not complete
    assert rest == 60

    text = ledger.report(tmp_path, spice.ROOT / "signoff" / "mdll.toml", 3000, 6000)
    loop = next(line for line in text.split("\n") if line.startswith("loop "))
    assert loop.split()[1:] == ["10.0", "missing", "garbled", "missing"]
    assert "records missing" in text


def test_a_bench_that_did_not_run(tmp_path):
    write(tmp_path, "ring", "tt", 60)
    found = ledger.collect(tmp_path, BENCHES)
    assert found["ring", "ss"] == "not run"
    assert ledger.table(found, BENCHES)[0][0] == ("ring", {"tt": 1, "ss": "not run", "ff": "not run"}, None)


def test_the_budget_scales_with_the_cost_of_a_point(tmp_path):
    for corner, text in [("tt", "deck_point_ms 24 timepoints 1000 cpu_s 24"),
                         ("ss", "deck_point_ms 12 timepoints 3000 cpu_s 36"),
                         ("ff", "deck_point_ms 12 timepoints")]:
        write(tmp_path, "loop", corner, 600).joinpath(ledger.POINT_COST).write_text(text + "\n")
    costs = ledger.point_costs(tmp_path, ["tt", "ss", "ff"])
    assert costs["ff"] == "garbled"
    assert ledger.scale(costs) == (15, 1.25)

    text = ledger.report(tmp_path, spice.ROOT / "signoff" / "mdll.toml", 2400, 12000)
    assert "budget 50.0 minutes and 225.0 CPU-minutes" in text
    assert "run 40.0 minutes and 200.0 CPU-minutes, 25.0 CPU-minutes left" in text


def test_the_budget_stays_unscaled_without_a_point_cost(tmp_path):
    write(tmp_path, "loop", "tt", 600)
    assert ledger.scale(ledger.point_costs(tmp_path, ["tt"])) == (None, None)
    text = ledger.report(tmp_path, spice.ROOT / "signoff" / "mdll.toml", 2400, 12000)
    assert "budget 40.0 minutes and 180.0 CPU-minutes, not scaled" in text
    assert "point_cost.txt missing" in text


# the configuration

def test_configured_benches():
    benches = dict(ledger.configured_benches(spice.ROOT / "signoff" / "mdll.toml"))
    assert benches["loop"] == ["tt", "ss", "ff"]
    assert benches["logic"] == ["tt"]


def test_included_files_follow_the_default_vars(tmp_path):
    (tmp_path / "signoff" / "extra").mkdir(parents=True)
    (tmp_path / "signoff" / "limits.toml").write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n')
    (tmp_path / "signoff" / "extra" / "none.toml").write_text("")
    (tmp_path / "signoff" / "extra" / "more.toml").write_text('[[bench]]\nname = "more"\n')
    config = tmp_path / "signoff" / "top.toml"
    config.write_text('include = ["signoff/limits.toml", "signoff/extra/$rows.toml"]\n[vars]\nrows = "none"\n'
                      '[[bench]]\nname = "ring"\n')
    assert ledger.configured_benches(config) == [("ring", ["tt", "ss"])]
    config.write_text(config.read_text().replace('rows = "none"', 'rows = "more"'))
    assert ledger.configured_benches(config) == [("ring", ["tt", "ss"]), ("more", ["tt", "ss"])]
    config.write_text(config.read_text().replace('rows = "more"', 'rows = "absent"'))
    with pytest.raises(ledger.LedgerError, match="absent"):
        ledger.configured_benches(config)


def test_a_configuration_without_benches_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "empty.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(ledger.LedgerError, match="no bench"):
        ledger.configured_benches(config)


# ngspice runs inside a bench

def write_config(root):
    config = root / "signoff" / "mini.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n[[bench]]\nname = "loop"\n')
    return config


def write_run(folder, name, cpu_s):
    path = folder / name
    path.mkdir(parents=True, exist_ok=True)
    (path / ledger.RUN_CPU).write_text(f"cpu_s {cpu_s}\n")


def test_runs_are_grouped_by_the_block_bench_that_holds_them(tmp_path):
    folder = write(tmp_path, "loop", "tt", 600.0)
    write_run(folder, "deck_l", 300.0)
    write_run(folder, "free_b2_3950", 20.0)
    write_run(folder, "model/pump/window_mid_r0", 60.0)
    write_run(folder, "model/pump/window_mid_r1", 30.0)
    write_run(folder, "model/counter/n14_nominal", 45.0)
    runs = ledger.run_cpu(folder)
    assert runs["model/pump/window_mid_r1"] == 30.0 and len(runs) == 5
    assert ledger.by_block(runs) == {"deck_l": 300.0, "free_b2_3950": 20.0, "model/pump": 90.0, "model/counter": 45.0}
    text = ledger.report(tmp_path, write_config(tmp_path))
    line = next(line for line in text.split("\n") if line.startswith("  loop tt:"))
    assert line == "  loop tt: deck_l 5.00, model/pump 1.50, model/counter 0.75, free_b2_3950 0.33"


@pytest.mark.parametrize("text", ["", "cpu_s", "cpu 3.0", "cpu_s three", "cpu_s -1", "cpu_s 1 2"])
def test_a_garbled_run_record_fails(tmp_path, text):
    folder = tmp_path / "bench"
    (folder / "run").mkdir(parents=True)
    (folder / "run" / ledger.RUN_CPU).write_text(text + "\n")
    with pytest.raises(ledger.LedgerError):
        ledger.run_cpu(folder)


def test_a_run_without_its_record_fails(tmp_path):
    folder = tmp_path / "bench"
    write_run(folder, "model/pump/window_mid_r0", 60.0)
    (folder / "model" / "pump" / "window_mid_r0" / "window_mid_r0.sp").write_text("* deck\n")
    # a deck of another name beside the runs, as kit_cells.sp, is no run
    (folder / "model" / "pump" / "kit_cells.sp").write_text("* cells\n")
    assert ledger.run_cpu(folder) == {"model/pump/window_mid_r0": 60.0}
    lost = folder / "model" / "pump" / "window_mid_r1"
    lost.mkdir()
    (lost / "window_mid_r1.sp").write_text("* deck\n")
    with pytest.raises(ledger.LedgerError, match="left no"):
        ledger.run_cpu(folder)


# faults

FAULTS = [("divider_slip", "divider", ["tt", "ss", "ff"]), ("logic_slip", "logic", ["tt"])]


def write_fault(runs, fault, bench, corner, cpu_s):
    folder = ledger.fault_folder(runs, fault) / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ledger.RECORD).write_text(f"bench {bench} corner {corner} cpu_s {cpu_s} self_s 0 "
                                        f"children_s {cpu_s} wall_s 10\n")
    return folder


def write_fault_config(root):
    config = root / "signoff" / "faults.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(textwrap.dedent("""
        [[corner]]
        name = "tt"
        [[corner]]
        name = "ss"
        [[bench]]
        name = "divider"
        [[bench]]
        name = "logic"
        no_corners = "rtl"
        [[spec]]
        name = "duty_high"
        figure = "divider.duty_max_pct"
        [[spec]]
        name = "reset_unknowns"
        figure = "logic.reset_unknowns"
        corners = ["tt"]
        [[fault]]
        patch = "tests/faults/divider_slip.patch"
        fails = "spec:duty_high"
        [[fault]]
        name = "logic_slip"
        patch = "tests/faults/other.patch"
        fails = "spec:reset_unknowns"
    """))
    return config


def test_faults_are_read_from_the_configuration(tmp_path):
    assert ledger.configured_faults(write_fault_config(tmp_path)) == [
        ("divider_slip", "divider", ["tt", "ss"]), ("logic_slip", "logic", ["tt"])]
    faults = ledger.configured_faults(spice.ROOT / "signoff" / "mdll.toml")
    assert ("bad_n_without_reset", "logic", ["tt"]) in faults


def test_a_fault_on_a_row_that_is_not_configured_fails(tmp_path):
    config = write_fault_config(tmp_path)
    config.write_text(config.read_text().replace('fails = "spec:duty_high"', 'fails = "spec:duty_low"'))
    with pytest.raises(ledger.LedgerError, match="duty_low"):
        ledger.configured_faults(config)


def test_the_faults_sum_exactly(tmp_path):
    for corner, seconds in (("tt", 60), ("ss", 90), ("ff", 30)):
        write_fault(tmp_path, "divider_slip", "divider", corner, seconds)
    write_fault(tmp_path, "logic_slip", "logic", "tt", 150)
    rows, recorded, complete = ledger.fault_table(ledger.collect_faults(tmp_path, FAULTS))
    assert rows == [("divider_slip", "divider", {"tt": 1, "ss": 1.5, "ff": 0.5}, 3),
                    ("logic_slip", "logic", {"tt": 2.5}, 2.5)]
    assert recorded == 5.5
    assert complete


def test_a_fault_without_its_record_fails(tmp_path):
    write_fault(tmp_path, "divider_slip", "divider", "tt", 60)
    write_fault(tmp_path, "divider_slip", "divider", "ss", 60).joinpath(ledger.RECORD).unlink()
    write_fault(tmp_path, "divider_slip", "divider", "ff", 60).joinpath(ledger.RECORD).write_text("bench divider\n")
    # a bench folder with no corner folder inside is a run that left no record
    (ledger.fault_folder(tmp_path, "logic_slip") / "logic").mkdir(parents=True)
    found = ledger.collect_faults(tmp_path, FAULTS)
    assert found["divider_slip"]["divider", "ss"] == "missing"
    assert found["divider_slip"]["divider", "ff"] == "garbled"
    assert found["logic_slip"] == {("logic", "tt"): "not run", ("logic", "-"): "missing"}
    rows, recorded, complete = ledger.fault_table(found)
    assert rows[0] == ("divider_slip", "divider", {"tt": 1, "ss": "missing", "ff": "garbled"}, None)
    assert recorded == 1
    assert not complete


def test_a_fault_that_did_not_run(tmp_path):
    found = ledger.collect_faults(tmp_path, FAULTS)
    assert found["logic_slip"] == {("logic", "tt"): "not run"}
    assert ledger.fault_table(found)[1:] == (0, False)


def test_faults_are_counted_once_in_the_totals(tmp_path):
    config = write_fault_config(tmp_path)
    write(tmp_path, "divider", "tt", 120)
    write(tmp_path, "divider", "ss", 120)
    write(tmp_path, "logic", "tt", 60)
    write_fault(tmp_path, "divider_slip", "divider", "tt", 30)
    write_fault(tmp_path, "divider_slip", "divider", "ss", 30)
    write_fault(tmp_path, "logic_slip", "logic", "tt", 90)
    text = ledger.report(tmp_path, config, 600, 1200)
    lines = {line.split()[0]: line.split()[1:] for line in text.split("\n") if line and not line.startswith(" ")}
    assert lines["benches"] == ["5.0"]
    assert lines["divider_slip"] == ["divider", "0.5", "0.5", "1.0"]
    assert lines["logic_slip"] == ["logic", "1.5", "1.5"]
    assert lines["faults"] == ["2.5"]
    assert lines["recorded"][0] == "7.5"
    assert lines["rest"][0] == "12.5"
    assert "records missing" not in text

    (ledger.fault_folder(tmp_path, "logic_slip") / "logic" / "tt" / ledger.RECORD).unlink()
    text = ledger.report(tmp_path, config, 600, 1200)
    assert next(line for line in text.split("\n") if line.startswith("logic_slip")).split()[1:] == ["logic", "missing", "missing"]
    assert next(line for line in text.split("\n") if line.startswith("faults ")).endswith("(records missing)")

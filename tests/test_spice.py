import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from analysis import ledger, spice

LOG = """
Note: No compatibility mode selected!

Circuit: rc test

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 2032

  Measurements for Transient Analysis

tr                  =  2.197212e-09 targ=  3.307534e-09 trig=  1.110322e-09
Vmid = -0.35

Total analysis time (seconds) = 0.00948218

Total elapsed time (seconds) = 0.018 

Total DRAM available = 24103.816 MB.
DRAM currently available = 23393.453 MB.
Maximum ngspice program size =   17.414 MB.
Current ngspice program size =   11.406 MB.

Shared ngspice pages =    9.855 MB.
Text (code) pages =    6.340 MB.
Stack = 0 bytes.
Library pages =    1.887 MB.
"""


# wrdata tables

def test_read_table_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.1 0.0 0.7\n 1e-12 0.2 1e-12 0.6\n\n 2e-12 0.3 2e-12 0.5\n")
    table = spice.read_table(path, ["out", "vctrl"])
    assert table == {"time": [0.0, 1e-12, 2e-12], "out": [0.1, 0.2, 0.3], "vctrl": [0.7, 0.6, 0.5]}


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "no waveform"),
    ("0.0 0.1 0.0 0.7\n1e-12 0.2 1e-12\n", "3 values"),
    ("0.0 0.1 0.0 0.7\n1e-12 0.2 1e-12 high\n", "not a row of numbers"),
    ("time out time vctrl\n0.0 0.1 0.0 0.7\n1e-12 0.2 1e-12 0.6\n", "not a row of numbers"),
    ("0.0 0.1 0.0 0.7\n", "no waveform"),
])
def test_read_table_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_table(path, ["out", "vctrl"])


# measures

def test_measures_skip_memory_statistics():
    assert spice.measures(LOG) == {"tr": pytest.approx(2.197212e-09, rel=1e-12), "vmid": -0.35}


# ngspice run

def test_run_raises_on_an_unknown_subcircuit(tmp_path):
    deck = "unknown subcircuit\nv1 in 0 dc 0.7\nx1 in out no_such_cell\nr1 out 0 1k\n.tran 1p 10p\n"
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run(deck, tmp_path, "unknown")
    assert (spice.run_dir(tmp_path, "unknown") / "unknown.log").exists()


@pytest.mark.parametrize("line", ["Unknown model type bsimcmg_va - ignored",
                                  "Unable to find definition of model nmos_lvt"])
def test_a_run_without_models_fails(line):
    log = LOG.replace("Circuit: rc test\n", f"Circuit: rc test\n\n{line}\n")
    with pytest.raises(spice.SimulationError, match=line):
        spice.check_log(log, "models.sp")
    spice.check_log(LOG, "models.sp")


def test_runs_together_get_folders_of_their_own(tmp_path, monkeypatch):
    osdi = spice.PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
    # a missing simulator or kit fails the test, never skips it
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    if not osdi.exists():
        pytest.fail(f"{osdi} is missing, so the ASAP7 models cannot load")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("MDLL_CORNER", "tt")

    def one(index):
        lines = [f"* run {index} of 16"] + spice.prelude([], tmp_path)
        lines += ["vd d 0 {vdd}", "vg g 0 {vdd}", "N1 d g 0 0 nmos_lvt l=21n nfin=2",
                  ".tran 1p 10p", ".meas tran id find i(vd) at=10p"]
        return spice.run("\n".join(lines), tmp_path, f"run{index}")

    with ThreadPoolExecutor(max_workers=16) as pool:
        results = list(pool.map(one, range(16)))

    assert all("id" in result for result in results)
    assert results[0]["id"] < -1e-6
    assert len({result["id"] for result in results}) == 1
    for index in range(16):
        folder = spice.run_dir(tmp_path, f"run{index}")
        assert (folder / ".spiceinit").read_text() == spice.SPICEINIT
        assert "Unknown model type" not in (folder / f"run{index}.log").read_text()
        # each run leaves its own CPU seconds, which the ledger reads
        assert 0 < ledger.run_cpu(folder)["."] < 60
    assert not (tmp_path / ".spiceinit").exists()
    assert set(ledger.run_cpu(tmp_path)) == {f"run{index}" for index in range(16)}


def test_two_runs_with_one_name_at_once_fail(tmp_path, monkeypatch):
    folder = (tmp_path / "same").resolve()
    monkeypatch.setattr(spice, "_active", {folder})
    with pytest.raises(spice.SimulationError, match="two runs named same"):
        spice.run("* deck\n.tran 1p 10p\n", tmp_path, "same")


def test_measures_refuse_nan_and_inf():
    for text in ("x = nan\n", "y = -inf\n"):
        with pytest.raises(spice.SimulationError):
            spice.measures(text)


def test_read_table_refuses_time_that_goes_backwards(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0.1\n2e-12 2e-12 0 0.2\n1e-12 1e-12 0 0.3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["a", "b"])


def test_read_table_keeps_the_later_row_of_a_breakpoint(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1\n1e-12 0.2\n1e-12 0.3\n2e-12 0.4\n")
    table = spice.read_table(path, ["v"])
    assert table["time"] == [0, 1e-12, 2e-12]
    assert table["v"] == [0.1, 0.3, 0.4]

import pytest

from analysis import spice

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
    assert (tmp_path / "unknown.log").exists()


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

import re
import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis.mismatch import vary

CELL = """.subckt inv in out vdd vss
Np out in vdd vdd pmos_rvt l=21n nfin=3 $ pull-up
Nn out in vss vss nmos_rvt l=21n nfin=2
Cw_out out vss {cwire}
.ends inv
.subckt other a vdd vss
Nx a a vss vss nmos_lvt l=21n nfin=1
.ends other
"""


def offsets(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def bank(fins, count):
    lines = [".subckt bank vdd vss"]
    lines += [f"N{index} d{index} vdd vss vss nmos_rvt l=21n nfin={fins}" for index in range(count)]
    return "\n".join(lines + [".ends bank"])


def test_same_seed_same_text():
    assert vary(CELL, 7) == vary(CELL, 7)


def test_seeds_differ():
    assert vary(CELL, 1) != vary(CELL, 2)


def test_only_named_cells():
    text = vary(CELL, 3, cells=["inv"])
    assert len(offsets(text)) == 2
    assert "Nx a a vss vss nmos_lvt l=21n nfin=1\n" in text
    assert re.search(r"nfin=3 delvtrand=\S+ \$ pull-up", text)


def test_spread_scales_with_fins():
    one = statistics.pstdev(offsets(vary(bank(1, 2000), 11)))
    four = statistics.pstdev(offsets(vary(bank(4, 2000), 12)))
    assert one == pytest.approx(0.015, rel=0.1)
    assert one / four == pytest.approx(2.0, rel=0.25)


def test_device_without_fins_raises():
    with pytest.raises(ValueError):
        vary(".subckt bad a vss\nNa a a vss vss nmos_rvt l=21n\n.ends bad\n", 1)


@pytest.mark.parametrize("seed", [0, -3, 1.5, "4", True, None])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        vary(CELL, seed)

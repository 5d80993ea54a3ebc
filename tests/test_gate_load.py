import re
from pathlib import Path

import pytest

from analysis.gate_load import NetlistError, gate_fins, library_from, subcircuits

ROOT = Path(__file__).resolve().parent.parent

# the kit's INVx1 (RVT, TT Liberty): 0.62 fF on A, over 3 n and 3 p fins
FF_PER_FIN = 0.62 / 6
WIRE_FF = 1.0
CORE_PIN = {"band": "b", "trim": "t", "icp_range": "i", "nsel": "n", "preset": "p"}

LEAF = """.subckt leaf a y vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=3 $ pull-up
Nn y a vss vss nmos_lvt l=21n nfin=2
Ns y en vss vss nmos_lvt l=21n nfin=7
.ends leaf
"""
TOP = """.subckt top a b vdd vss
x1 a y1 vdd vss leaf
x2 b y2 vdd vss leaf
x3 b y3 vdd vss leaf
.ends top
"""


def test_fins_through_levels():
    library = subcircuits([LEAF, TOP])
    assert gate_fins(library, "top", ["a", "b"]) == {"a": 5, "b": 10}


def test_unreached_port_has_none():
    library = subcircuits([LEAF, ".subckt spare a c vdd vss\nx1 a y1 vdd vss leaf\n.ends spare\n"])
    assert gate_fins(library, "spare", ["c"]) == {"c": 0}


def test_unknown_child_fails():
    library = subcircuits([TOP])
    with pytest.raises(NetlistError):
        gate_fins(library, "top", ["a"])


@pytest.mark.parametrize("element", ["Nd a g vss vss nmos_lvt l=21n nfin=2",
                                     "Rs a b 10k",
                                     "Cs a vss 1f"])
def test_other_loads_fail(element):
    library = subcircuits([f".subckt odd a b g vdd vss\n{element}\n.ends odd\n"])
    with pytest.raises(NetlistError):
        gate_fins(library, "odd", ["a"])


def test_wire_capacitor_is_not_a_gate():
    library = subcircuits([".subckt wired a vdd vss\nCw_a a vss {cwire}\nNn y a vss vss nmos_lvt l=21n nfin=2\n.ends wired\n"])
    assert gate_fins(library, "wired", ["a"]) == {"a": 2}


def test_unknown_top_fails():
    with pytest.raises(NetlistError):
        gate_fins(subcircuits([LEAF]), "top", ["a"])


def sdc_loads(text):
    """{port or '*': fF} from set_load lines; '*' is [all_outputs]."""
    loads = {}
    for value, target in re.findall(r"(?m)^set_load\s+(\S+)\s+\[(.*)\]\s*$", text):
        if target == "all_outputs":
            loads["*"] = float(value)
        else:
            match = re.fullmatch(r"get_ports \{?([^{}]+?)\}?", target)
            assert match, f"unread set_load target {target}"
            loads[match[1]] = float(value)
    return loads


def test_flow_loads_cover_the_core():
    pins = re.search(r"\.subckt mdll_core ([^\n]*(?:\n\+[^\n]*)*)", (ROOT / "spice" / "mdll_core.sp").read_text())
    pins = pins[1].replace("\n+", " ").split()
    loads = sdc_loads((ROOT / "flow" / "constraint.sdc").read_text())
    assert "*" in loads
    ports = re.findall(r"(?m)^\s*output\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", (ROOT / "rtl" / "mdll_logic.sv").read_text())
    wanted = {}
    for width, name in ports:
        for bit in range(int(width) + 1 if width else 1):
            port = f"{name}[{bit}]" if width else name
            pin = f"{CORE_PIN[name]}{bit}" if name in CORE_PIN else name
            if pin in pins:
                wanted[port] = pin
    assert {"band[2]", "trim[5]", "preset[0]", "preset[1]", "pfd_reset", "hold"} <= set(wanted)
    fins = gate_fins(library_from(ROOT / "spice"), "mdll_core", sorted(set(wanted.values())))
    for port, pin in wanted.items():
        load = loads.get(port, loads["*"])
        assert load >= fins[pin] * FF_PER_FIN + WIRE_FF, f"{port} ({pin}, {fins[pin]} fins) loaded with {load} fF"

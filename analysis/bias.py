import os
import re
import threading
from pathlib import Path

from analysis import spice

# pump_bias's servo integrates over about a microsecond, far longer than any deck, so a deck that
# holds the block starts its two slow nodes from the corner's settled values
SLOW_NODES = ("ctl", "x")
PERIOD = 4e-9
EDGE = 20e-12
SOURCE_OHMS = 1e3
# BSIM-CMG stalls where a step over a few ps meets the phase logic's edges, so a deck on long
# steps puts a breakpoint every MARK_STEP over MARK_SPAN around each clock edge
MARK_STEP = 4e-12
MARK_SPAN = (-20e-12, 80e-12)
FIRST_RISE = 1e-9
SETTLE_CYCLES = 75
AVERAGE_CYCLES = 5
# the mean current of the last AVERAGE_CYCLES and of the AVERAGE_CYCLES before them must agree
# within this share, so that a start still drifting is never taken as settled
DRIFT = 0.005
MAX_STEP = 20e-12
FREF_HZ = 250e6

_starts = {}
_starts_lock = threading.Lock()


def subckt_text(netlist_text, name="pump_bias"):
    """The lines of one subcircuit in a netlist, from .subckt to .ends."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise spice.SimulationError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


def dc_equivalent(text, fref_hz=FREF_HZ):
    """pump_bias as the operating point sees it settled: the switched capacitor becomes the
    resistance 1 / (Csc fref), and the subcircuit is named pump_bias_dc."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if re.match(r"(?i)^Csc\s+y\s+vss\s+\{.+\}", line)]
    if len(found) != 1:
        raise spice.SimulationError("pump_bias has no single switched capacitor Csc y vss {...}")
    value = re.match(r"(?i)^Csc\s+y\s+vss\s+\{(.+?)\}", lines[found[0]]).group(1)
    lines[found[0]] = f"Rsc y vss {{1/(({value})*{fref_hz:.6g})}}"
    text = "\n".join(lines)
    return re.sub(r"(?im)^\.subckt\s+pump_bias\b", ".subckt pump_bias_dc", text, count=1)


def edge_times(stop, first=FIRST_RISE, period=PERIOD):
    """Rising and falling edge times of the clock up to stop."""
    rises, falls, time = [], [], first
    while time < stop:
        rises.append(time)
        if time + period / 2 < stop:
            falls.append(time + period / 2)
        time += period
    return rises, falls


def clock_lines(net, stop, first=FIRST_RISE):
    """A clock at fref on net through SOURCE_OHMS, low until first, with EDGE-long edges."""
    rises, falls = edge_times(stop, first)
    points = ["0", "0"]
    for time, level in sorted([(time, 1) for time in rises] + [(time, 0) for time in falls]):
        points += [f"{time - EDGE:.6g}", "0" if level else "{vdd}", f"{time:.6g}", "{vdd}" if level else "0"]
    return [f"v{net} {net}_src 0 pwl({' '.join(points)})", f"r{net} {net}_src {net} {SOURCE_OHMS:g}"]


def mark_lines(stop, first=FIRST_RISE, name="bias_mark"):
    """A dummy source with a breakpoint every MARK_STEP around each clock edge."""
    rises, falls = edge_times(stop, first)
    points, level = ["0", "0"], 0
    for time in sorted(rises + falls):
        for index in range(int(round((MARK_SPAN[1] - MARK_SPAN[0]) / MARK_STEP)) + 1):
            level = 1 - level
            points += [f"{time + MARK_SPAN[0] + index * MARK_STEP:.6g}", f"{level}m"]
    return [f"v{name} {name} 0 pwl({' '.join(points)})", f"r{name} {name} 0 1k"]


def ic_line(start, path):
    """The .ic line that starts the slow nodes of the pump_bias instance at path."""
    return ".ic " + " ".join(f"v({path}.{node})={start[node]:.6f}" for node in SLOW_NODES)


def _netlist_text():
    if spice.signoff_mode():
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (spice.ROOT / "spice" / "pump_bias.sp").read_text()


def _header():
    """Model and corner lines, without the cells."""
    if spice.signoff_mode():
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    values = spice.corner()
    lines = [f".include {spice.PDK_ROOT}/asap7/models/ngspice/7nm_{values['process'].upper()}.pm",
             f".temp {values['temp']}", f".param vdd={values['vdd']}"]
    return lines + [f".param {name}={values[name]}" for name in ("rfactor", "cfactor", "cwire")]


def settle(folder):
    """Run pump_bias alone at the corner until it settles; {node: volts} for SLOW_NODES.

    The operating point of the block's DC equivalent starts the current within about 5 % of its
    settled value, and SETTLE_CYCLES of the real block on its clock take the rest. The last
    AVERAGE_CYCLES give each node's mean, once they agree with the cycles before them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    block = subckt_text(_netlist_text())
    equivalent = folder / "pump_bias_dc.sp"
    equivalent.write_text(dc_equivalent(block) + "\n")
    prints = " ".join(f"v(xbias.{node})" for node in SLOW_NODES)
    deck = ["* pump bias, operating point of the dc equivalent"] + _header()
    deck += [f'.include "{equivalent.resolve()}"', "vsup vdd 0 {vdd}", "vclk clk 0 0",
             "xbias clk pb vdd 0 pump_bias_dc", ".option rshunt=1e9", ".op",
             ".control", "run", f"print {prints}", ".endc"]
    spice.run("\n".join(deck), folder, "bias_op")
    log = (spice.run_dir(folder, "bias_op") / "bias_op.log").read_text()
    start = {}
    for node in SLOW_NODES:
        match = re.search(rf"(?im)^\s*v\(xbias\.{node}\)\s*=\s*({spice.NUMBER})", log)
        if not match:
            raise spice.SimulationError(f"the operating point of pump_bias printed no v(xbias.{node})")
        start[node] = float(match.group(1))

    stop = FIRST_RISE + SETTLE_CYCLES * PERIOD
    deck = ["* pump bias, settling on its clock"] + spice.prelude(["pump_bias"], folder)
    deck += ["vsup vdd 0 {vdd}", *clock_lines("clk", stop), "xbias clk pb vdd 0 pump_bias",
             "nload d pb vdd vdd pmos_slvt l=84n nfin=16", "vload d 0 {vdd/2}", *mark_lines(stop),
             ".option method=trap reltol=1e-4 rshunt=1e9", ic_line(start, "xbias"),
             f".tran 1p {stop:.6g} 0 {MAX_STEP:.3g}",
             ".control", "run", f"wrdata bias_settle.txt {prints} i(vload)", ".endc"]
    spice.run("\n".join(deck), folder, "bias_settle")
    table = spice.read_table(spice.run_dir(folder, "bias_settle") / "bias_settle.txt", list(SLOW_NODES) + ["current"])
    begin = stop - AVERAGE_CYCLES * PERIOD
    settled = {}
    for node in list(SLOW_NODES) + ["current"]:
        settled[node] = _mean(table["time"], table[node], begin, stop)
    if settled["current"] <= 0:
        raise spice.SimulationError(f"pump_bias settled with no reference current ({settled['current']:.3g} A)")
    check_drift(table["time"], table["current"], stop)
    return settled


def check_drift(time, current, stop):
    """Fails unless the mean current of the last AVERAGE_CYCLES is within DRIFT of the cycles before."""
    last = _mean(time, current, stop - AVERAGE_CYCLES * PERIOD, stop)
    before = _mean(time, current, stop - 2 * AVERAGE_CYCLES * PERIOD, stop - AVERAGE_CYCLES * PERIOD)
    if before <= 0 or abs(last / before - 1) > DRIFT:
        raise spice.SimulationError(f"pump_bias is still drifting after {SETTLE_CYCLES} cycles: "
                                    f"{before * 1e6:.4g} then {last * 1e6:.4g} uA")


def _mean(time, values, start, stop):
    area = span = 0.0
    for index in range(1, len(time)):
        if time[index - 1] >= start and time[index] <= stop:
            step = time[index] - time[index - 1]
            area += 0.5 * (values[index] + values[index - 1]) * step
            span += step
    if span <= 0:
        raise spice.SimulationError("no samples to average")
    return area / span


def start(folder):
    """settle(), run once for each corner in this process and kept for its other decks."""
    key = tuple(sorted(spice.corner().items()))
    with _starts_lock:
        if key not in _starts:
            _starts[key] = settle(spice.sub_folder(folder, "bias"))
        return dict(_starts[key])

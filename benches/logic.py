import argparse
import csv
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from analysis import fit, spice
from benches import model as model_bench

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases"
REGISTERS = ROOT / "rtl" / "registers.toml"
BENCH = ROOT / "tb" / "logic_bench" / "logic_bench.sv"
BLOCK_FIGURES = CASES / "blocks_tt.toml"
DETECTOR_LEAVES = [ROOT / "model" / name for name in ("window_comparator.sv", "phase_check.sv", "ref_timer.sv")]
DEFINES = ["+define+MDLL_LOCK_DETECT"]

OP_WRITE, OP_READ, OP_RUN, OP_POLL, OP_RESET, OP_PIN, OP_MARK, OP_STICK = range(8)

TRACE_COLUMNS = ["cycle", "time_us", "state", "band", "vctrl", "icp_range", "trim", "error_ps", "early",
                 "lock", "lost", "search_failed", "ring_div_count", "trim_failed", "ref_lost", "phase_err",
                 "vc_high", "vc_low"]

# the model stops on its own after stop_cycles; keep it running past the last step
STOP_MARGIN = 64
BUILD_SECONDS = 900
RUN_SECONDS = 600


class BenchError(RuntimeError):
    pass


@dataclass
class Register:
    name: str
    address: int
    fields: dict  # name -> (lsb, width, {value name: value})

    def level(self, field_name, text, line):
        lsb, width, names = self.fields[field_name]
        if text in names:
            return names[text]
        try:
            level = int(text, 0)
        except ValueError:
            raise BenchError(f"line {line}: bad value {text} for {self.name}.{field_name}") from None
        if not 0 <= level < 1 << width:
            raise BenchError(f"line {line}: {level} does not fit in {self.name}.{field_name}")
        return level

    def encode(self, words, line):
        """Value and mask for 'VALUE' or 'FIELD=V ...'; a bare field name means 1."""
        if not words:
            raise BenchError(f"line {line}: {self.name} needs a value")
        if len(words) == 1 and re.fullmatch(r"(0x[0-9a-fA-F]+|\d+)", words[0]):
            value = int(words[0], 0)
            if not 0 <= value < 256:
                raise BenchError(f"line {line}: {value} does not fit in {self.name}")
            return value, 0xFF
        value = mask = 0
        for word in words:
            name, equals, text = word.partition("=")
            if name not in self.fields:
                raise BenchError(f"line {line}: {self.name} has no field {name}")
            lsb, width, _ = self.fields[name]
            value |= (self.level(name, text, line) if equals else 1) << lsb
            mask |= ((1 << width) - 1) << lsb
        return value, mask


def load_registers(path=None):
    """The register map as {name: Register}, from the one file that defines the bit positions."""
    path = Path(path or REGISTERS)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    try:
        table = tomllib.loads(path.read_text())
        registers = {}
        for entry in table["register"]:
            fields = {}
            for item in entry["field"]:
                high, _, low = str(item["bits"]).partition(":")
                low = low or high
                fields[item["name"]] = (int(low), int(high) - int(low) + 1, dict(item.get("values", {})))
            registers[entry["name"].upper()] = Register(entry["name"].upper(), int(entry["address"]), fields)
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path} is not a register map: {error}") from None
    if not registers:
        raise BenchError(f"{path} defines no register")
    return registers


@dataclass
class TraceCheck:
    text: str
    column: str
    kind: str  # "=", "!=", "seen" or a statistic and its bound, "swing <="
    value: float
    start: tuple  # (mark, offset)
    stop: tuple


@dataclass
class Case:
    name: str
    overrides: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)
    checks: list = field(default_factory=list)  # text of each register check, by id
    named: dict = field(default_factory=dict)  # check name -> id
    marks: dict = field(default_factory=dict)  # mark name -> id
    trace_checks: list = field(default_factory=list)
    cycles: int = 0


def window_edge(text, line):
    match = re.fullmatch(r"([a-z_]\w*)([+-]\d+)?", text)
    if not match:
        raise BenchError(f"line {line}: bad window edge {text}")
    return match[1], int(match[2] or 0)


def parse_case(name, text, registers):
    case = Case(name)

    def register(word, line):
        if word.upper() not in registers:
            raise BenchError(f"line {line}: no register {word}")
        return registers[word.upper()]

    def tail_name(words, line):
        if len(words) >= 2 and words[-2] == "as":
            label = words[-1]
            if not re.fullmatch(r"[a-z_]\w*", label) or label in ("start", "end"):
                raise BenchError(f"line {line}: bad name {label}")
            return words[:-2], label
        return words, None

    def add_check(text, label, line):
        case.checks.append(text)
        if label:
            if label in case.named or label in case.marks:
                raise BenchError(f"line {line}: {label} is named twice")
            case.named[label] = len(case.checks) - 1
            case.marks[label] = len(case.checks) - 1
        return len(case.checks) - 1

    def count(word, line):
        if not re.fullmatch(r"\d+", word) or int(word) == 0:
            raise BenchError(f"line {line}: {word} is not a cycle count")
        return int(word)

    for line, raw in enumerate(text.split("\n"), 1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        verb, rest = words[0], words[1:]
        words, label = tail_name(rest, line)

        if verb == "set":
            if len(rest) != 3 or rest[1] != "=":
                raise BenchError(f"line {line}: set needs KEY = VALUE")
            try:
                value = float(rest[2])
            except ValueError:
                raise BenchError(f"line {line}: {rest[2]} is not a number") from None
            case.overrides[rest[0]] = rest[2]
            if rest[0] == "stop_cycles":
                case.cycles = max(case.cycles, int(value))

        elif verb == "write":
            if len(words) < 2 or label:
                raise BenchError(f"line {line}: write needs a register and a value")
            target = register(words[0], line)
            value, _ = target.encode(words[1:], line)
            case.steps.append((OP_WRITE, target.address, value, 0, 0, 0))

        elif verb == "read":
            if len(words) < 2:
                raise BenchError(f"line {line}: read needs a register and a value")
            target = register(words[0], line)
            value, mask = target.encode(words[1:], line)
            check = add_check(" ".join(rest[: len(words)]), label, line)
            case.steps.append((OP_READ, target.address, mask, value, check, 0))

        elif verb == "poll":
            if len(words) < 4 or words[-2] != "within":
                raise BenchError(f"line {line}: poll needs REGISTER FIELD=V ... within CYCLES")
            target = register(words[0], line)
            value, mask = target.encode(words[1:-2], line)
            limit = count(words[-1], line)
            check = add_check(" ".join(words), label, line)
            case.steps.append((OP_POLL, target.address, mask, value, limit, check))
            case.cycles += limit

        elif verb == "pin":
            if len(words) != 3 or words[0] not in ("lock=0", "lock=1") or words[1] != "within":
                raise BenchError(f"line {line}: pin needs lock=0|1 within CYCLES")
            limit = count(words[2], line)
            check = add_check("pin " + " ".join(words), label, line)
            case.steps.append((OP_PIN, int(words[0][-1]), limit, check, 0, 0))
            case.cycles += limit

        elif verb in ("run", "reset"):
            if len(words) != 1 or label:
                raise BenchError(f"line {line}: {verb} needs one cycle count")
            cycles = count(words[0], line)
            case.steps.append((OP_RUN if verb == "run" else OP_RESET, cycles, 0, 0, 0, 0))
            case.cycles += cycles + (4 if verb == "reset" else 0)

        elif verb == "mark":
            if len(rest) != 1 or not re.fullmatch(r"[a-z_]\w*", rest[0]) or rest[0] in case.marks:
                raise BenchError(f"line {line}: mark needs one new name")
            case.marks[rest[0]] = 1000 + sum(step[0] in (OP_MARK, OP_STICK) for step in case.steps)
            case.steps.append((OP_MARK, case.marks[rest[0]], 0, 0, 0, 0))

        elif verb == "stick":
            if len(rest) != 3 or rest[0] not in ("early=0", "early=1") or rest[1] != "as" or \
                    not re.fullmatch(r"[a-z_]\w*", rest[2]) or rest[2] in case.marks or rest[2] in ("start", "end"):
                raise BenchError(f"line {line}: stick needs early=0|1 as NAME")
            case.marks[rest[2]] = 1000 + sum(step[0] in (OP_MARK, OP_STICK) for step in case.steps)
            case.steps.append((OP_STICK, int(rest[0][-1]), case.marks[rest[2]], 0, 0, 0))
            case.cycles += 1

        elif verb == "trace":
            case.trace_checks.append(parse_trace(rest, line, registers))

        else:
            raise BenchError(f"line {line}: unknown step {verb}")

        if verb in ("write", "read"):
            case.cycles += 2

    for check in case.trace_checks:
        for edge in (check.start, check.stop):
            if edge[0] not in ("start", "end") and edge[0] not in case.marks:
                raise BenchError(f"{name}: trace window names no mark {edge[0]}")
    if not case.checks and not case.trace_checks:
        raise BenchError(f"{name} checks nothing")
    case.cycles += 8
    case.overrides.setdefault("stop_cycles", str(case.cycles + STOP_MARGIN))
    return case


STATISTICS = {
    "swing": lambda values: max(values) - min(values),
    "mean": lambda values: sum(values) / len(values),
    "min": min,
    "max": max,
}


def parse_trace(words, line, registers):
    """trace COLUMN =|!=|seen VALUE or COLUMN swing|mean|min|max <=|>= VALUE, then [from EDGE] [to EDGE]."""
    text = "trace " + " ".join(words)
    if len(words) < 3 or words[0] not in TRACE_COLUMNS[2:]:
        raise BenchError(f"line {line}: {text} names no trace column")
    column, words = words[0], words[1:]
    if words[0] in STATISTICS:
        if len(words) < 3 or words[1] not in ("<=", ">="):
            raise BenchError(f"line {line}: {words[0]} needs <= or >= and a value")
        kind, value, words = f"{words[0]} {words[1]}", words[2], words[3:]
    elif words[0] in ("=", "!=", "seen"):
        kind, value, words = words[0], words[1], words[2:]
    else:
        raise BenchError(f"line {line}: unknown trace test {words[0]}")
    states = next((register.fields["state"][2] for register in registers.values() if "state" in register.fields), {})
    if column == "state" and value in states:
        value = states[value]
    try:
        value = float(value)
    except ValueError:
        raise BenchError(f"line {line}: {value} is not a number") from None
    start, stop = ("start", 0), ("end", 0)
    if words[:1] == ["from"] and len(words) >= 2:
        start, words = window_edge(words[1], line), words[2:]
    if words[:1] == ["to"] and len(words) >= 2:
        stop, words = window_edge(words[1], line), words[2:]
    if words:
        raise BenchError(f"line {line}: unexpected {' '.join(words)}")
    return TraceCheck(text, column, kind, value, start, stop)


def steps_text(case):
    return "".join(" ".join(str(number) for number in step) + "\n" for step in case.steps)


def overrides_text(case):
    return "".join(f"{key} = {value}\n" for key, value in case.overrides.items())


def read_output(text, case):
    """{check id: (passed, cycle, value)}, {mark id: cycle} and the last cycle from the bench's lines."""
    results, marks, done = {}, {}, None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "error:" or words[0].startswith("%Error"):
            raise BenchError(f"{case.name}: {line.strip()}")
        try:
            if words[0] == "check" and len(words) == 5 and words[2] in ("pass", "fail"):
                check = int(words[1])
                if check in results or not 0 <= check < len(case.checks):
                    raise ValueError
                results[check] = (words[2] == "pass", int(words[3]), int(words[4]))
            elif words[0] == "mark" and len(words) == 3:
                marks[int(words[1])] = int(words[2])
            elif words[0] == "done" and len(words) == 3:
                if int(words[1]) != len(case.steps):
                    raise BenchError(f"{case.name}: ran {words[1]} of {len(case.steps)} steps")
                done = int(words[2])
            elif words[0] in ("check", "mark", "done"):
                raise ValueError
        except ValueError:
            raise BenchError(f"{case.name}: garbled bench line {number}: {line.strip()}") from None
    if done is None:
        raise BenchError(f"{case.name}: the bench stopped before its last step")
    missing = [check for check in range(len(case.checks)) if check not in results]
    if missing:
        raise BenchError(f"{case.name}: check {case.checks[missing[0]]} gave no result")
    return results, marks, done


def read_trace(path):
    """The model's trace as {column: list}; a missing, short or garbled file raises."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [word.strip() for word in rows[0]] != TRACE_COLUMNS:
        raise BenchError(f"{path} has not the trace header")
    table = {name: [] for name in TRACE_COLUMNS}
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(TRACE_COLUMNS):
            raise BenchError(f"{path}:{number} has {len(row)} values, not {len(TRACE_COLUMNS)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise BenchError(f"{path}:{number} is not a row of numbers") from None
        # error_ps is nan in a cycle in which the detector compared no edges
        if not all(math.isfinite(value) or (name == "error_ps" and math.isnan(value))
                   for name, value in zip(TRACE_COLUMNS, values)):
            raise BenchError(f"{path}:{number} holds a value that is not finite")
        if table["cycle"] and values[0] <= table["cycle"][-1]:
            raise BenchError(f"{path}:{number}: cycle does not advance")
        for name, value in zip(TRACE_COLUMNS, values):
            table[name].append(value)
    if len(table["cycle"]) < 2:
        raise BenchError(f"{path} holds no cycles")
    return table


def window_cycles(check, mark_cycles, last):
    def edge(mark):
        name, offset = mark
        if name == "start":
            return offset
        if name == "end":
            return last + offset
        if name not in mark_cycles:
            return None
        return mark_cycles[name] + offset
    return edge(check.start), edge(check.stop)


def trace_failure(check, trace, mark_cycles, last):
    """None when the trace meets the check, else the reason."""
    first, final = window_cycles(check, mark_cycles, last)
    if first is None or final is None:
        return "its window starts or ends on a step that failed"
    values = [value for cycle, value in zip(trace["cycle"], trace[check.column])
              if first <= cycle <= final and not math.isnan(value)]
    if not values:
        return f"no trace cycles between {first} and {final}"
    if check.kind == "=":
        wrong = [value for value in values if value != check.value]
        return f"{len(wrong)} of {len(values)} cycles differ, first {wrong[0]:g}" if wrong else None
    if check.kind == "!=":
        wrong = sum(value == check.value for value in values)
        return f"{wrong} of {len(values)} cycles equal {check.value:g}" if wrong else None
    if check.kind == "seen":
        return None if check.value in values else f"never {check.value:g} in {len(values)} cycles"
    statistic, bound = check.kind.split()
    found = STATISTICS[statistic](values)
    passed = found <= check.value if bound == "<=" else found >= check.value
    return None if passed else f"{statistic} {found:.4g} over {len(values)} cycles"


def judge(case, output, trace):
    """The case's failures as a list of 'check: reason'."""
    results, marks, last = read_output(output, case)
    if trace["cycle"][-1] < last:
        raise BenchError(f"{case.name}: the trace ends at cycle {trace['cycle'][-1]:g}, before the bench's last cycle {last}")
    failures = [f"{case.checks[check]}: got {value:#04x} at cycle {cycle}"
                for check, (passed, cycle, value) in sorted(results.items()) if not passed]
    mark_cycles = {}
    for name, identity in case.marks.items():
        if identity in marks:
            mark_cycles[name] = marks[identity]
        elif identity in results and results[identity][0]:
            mark_cycles[name] = results[identity][1]
    for check in case.trace_checks:
        reason = trace_failure(check, trace, mark_cycles, last)
        if reason:
            failures.append(f"{check.text}: {reason}")
    flagged = None
    if "failed_search" in case.named:
        flagged = results[case.named["failed_search"]][0]
    return failures, flagged


def run(command, folder, name, seconds):
    """Run a tool in folder, keeping its log; a non-zero exit or a time-out raises."""
    log = Path(folder) / f"{name}.log"
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds,
                              env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {seconds} s") from None
    except FileNotFoundError:
        raise BenchError(f"{name}: {command[0]} is not installed") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().split("\n")[-3:]
        raise BenchError(f"{name} exited with {done.returncode}: {' | '.join(tail)}")
    return done.stdout


def block_figures(path=None):
    """The typed block figures at tt as the arguments of fit.fit: ring table, pump, counter, sampler."""
    path = Path(path or BLOCK_FIGURES)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    try:
        figures = tomllib.loads(path.read_text())
        voltages = figures["ring"]["vctrl"]
        table = {}
        for band in fit.BANDS:
            row = figures["ring"][f"band{band}_ghz"]
            if len(row) != len(voltages):
                raise ValueError(f"band {band} has {len(row)} figures for {len(voltages)} control voltages")
            table[band] = [(vctrl, ghz * 1e9) for vctrl, ghz in zip(voltages, row)]
        pump = {name: value for name, value in figures["pump"].items() if name != "ranges"}
        ranges = figures["pump"]["ranges"]
        for name in ("icp_up_ua", "icp_dn_ua", "trim_step_ps"):
            if len(ranges[name]) != len(fit.RANGES):
                raise ValueError(f"{name} needs one figure for each of the {len(fit.RANGES)} pump codes")
            stem, unit = name.rsplit("_", 1)
            pump |= {f"{stem}_r{r}_{unit}": ranges[name][r] for r in fit.RANGES}
        return table, pump, figures["counter"], figures["sampler"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None


def detector_figures(path=None):
    """The typed figures of the lock detector's leaves; a missing group raises."""
    path = Path(path or BLOCK_FIGURES)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    try:
        return dict(tomllib.loads(path.read_text())["lock_detector"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None


def fitted_params(folder, path=None):
    """A params file fitted at tt from the typed block figures."""
    table, pump, counter, sampler = block_figures(path)
    detector = detector_figures(path)
    try:
        params = fit.fit(table, pump, counter, sampler, spice.CORNERS["tt"]["vdd"], detector)
    except ValueError as error:
        raise BenchError(f"the fit failed: {error}") from None
    return fit.write_params(params, Path(folder) / "model.params")


def sources():
    """The logic and the model in the model bench's order, which Icarus needs: packages first."""
    try:
        files = model_bench.sources()
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    files = [path for path in files if path.stem != "mdll_model_run"] + DETECTOR_LEAVES
    missing = [path for path in files if not path.exists()]
    if missing:
        raise BenchError(f"{missing[0]} is missing")
    return sorted(files, key=lambda path: not path.stem.endswith("_pkg"))


def build_bench(folder, simulator="verilator"):
    """The logic bench around the model and the real logic, as a command that runs it."""
    files = [str(path) for path in sources() + [BENCH]]
    if simulator == "icarus":
        image = Path(folder) / "logic_bench.vvp"
        run(["iverilog", "-g2012", "-DMDLL_LOCK_DETECT", "-s", "logic_bench", "-o", str(image)] + files, folder,
            "bench_build", BUILD_SECONDS)
        return ["vvp", "-n", str(image)]
    objects = spice.sub_folder(folder, "bench_obj")
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1", "-O2", *DEFINES,
         "--top-module", "logic_bench", "-Mdir", str(objects)] + files, folder, "bench_build", BUILD_SECONDS)
    binary = objects / "Vlogic_bench"
    if not binary.exists():
        raise BenchError("the logic bench did not build")
    return [str(binary)]


def run_case(command, params, case, folder):
    """The case's failures and its failed-search flag, from one run of the bench."""
    work = spice.sub_folder(folder, case.name)
    (work / "steps.txt").write_text(steps_text(case))
    (work / "overrides.txt").write_text(overrides_text(case))
    output = run(command + [f"+params={params}", f"+case={work / 'overrides.txt'}",
                  f"+steps={work / 'steps.txt'}", f"+trace={work / 'trace.csv'}"],
                 work, "bench", RUN_SECONDS)
    return judge(case, output, read_trace(work / "trace.csv"))


def load_cases(registers, folder=None):
    folder = Path(folder or CASES)
    paths = sorted(folder.glob("*.case"))
    if not paths:
        raise BenchError(f"{folder} holds no case")
    cases = []
    for path in paths:
        try:
            cases.append(parse_case(path.stem, path.read_text(), registers))
        except BenchError as error:
            raise BenchError(f"{path.name}: {error}") from None
    return cases


def reset_test(folder):
    """reset_unknowns from the Icarus reset test of the logic."""
    path = ROOT / "tb" / "reset_test" / "run.py"
    if not path.exists():
        raise BenchError(f"{path} is missing")
    specification = importlib.util.spec_from_file_location("reset_test_run", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    try:
        return module.reset_unknowns(spice.sub_folder(folder, "reset_test"))
    except module.ResetTestError as error:
        raise BenchError(f"reset test: {error}") from None


def build_bringup(folder):
    """The bring-up code and its harness, linked with the Verilated model."""
    objects = spice.sub_folder(folder, "bringup_obj")
    software = sorted((ROOT / "sw").glob("*.cpp"))
    files = sources()
    run(["verilator", "--cc", "--exe", "--build", "--timing", "-Wno-fatal", "--build-jobs", "1", "-O2", *DEFINES,
         "--top-module", "mdll_model", "-Mdir", str(objects), "-CFLAGS", f"-std=c++17 -I{ROOT / 'sw'}",
         "-o", "bringup"] + [str(path) for path in files + software],
        folder, "bringup_build", BUILD_SECONDS)
    binary = objects / "bringup"
    if not binary.exists():
        raise BenchError("the bring-up code did not build")
    return binary


def run_bringup(folder, params, cannot_lock, cannot_trim, reference_gap):
    """bringup_failures from the bring-up run; a crash or a missing count raises."""
    work = spice.sub_folder(folder, "bringup")
    files = []
    for name, keys in (("cannot_lock", cannot_lock), ("cannot_trim", cannot_trim), ("reference_gap", reference_gap)):
        files.append(work / f"{name}.txt")
        files[-1].write_text("".join(f"{key} = {value}\n" for key, value in keys.items()))
    output = run([str(build_bringup(folder)), str(params), *map(str, files), str(work)], work, "bringup", RUN_SECONDS)
    return figure(output, "bringup_failures", "the bring-up run")


def figure(output, name, source):
    """The one integer that a tool printed as 'name = N'."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", output)
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{source} printed no single count {name}")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench, reset test and bring-up around the loop model")
    parser.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator",
                        help="simulator of the logic bench; Icarus takes about 11 times longer")
    options = parser.parse_args(argv)
    spice.yield_to_loop()
    folder = spice.run_folder("logic")
    started = time.time()
    try:
        registers = load_registers()
        cases = load_cases(registers)
        params = fitted_params(folder)
        command = build_bench(folder, options.simulator)
        failures, flagged = 0, None
        for case in cases:
            missed, flag = run_case(command, params, case, folder)
            failures += len(missed)
            if flag is not None:
                flagged = flag
            print(f"case {case.name}: {'pass' if not missed else 'MISS'}")
            for reason in missed:
                print(f"  {reason}")
        if flagged is None:
            raise BenchError("no case checks a failed band search (a read named failed_search)")
        runs = {}
        for label in ("failed_search", "failed_trim", "lost_reference"):
            found = [case for case in cases if label in case.named]
            if len(found) != 1:
                raise BenchError(f"the bring-up run needs one case with a read named {label}, not {len(found)}")
            runs[label] = dict(found[0].overrides, stop_cycles=20000)
        unknowns = reset_test(folder)
        bringup = run_bringup(folder, params, runs["failed_search"], runs["failed_trim"], runs["lost_reference"])
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall {time.time() - started:.1f} s, cpu {usage.ru_utime + usage.ru_stime:.1f} s")
    print(f"failures = {failures}")
    print(f"failed_search_flagged = {int(flagged)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"bringup_failures = {bringup}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

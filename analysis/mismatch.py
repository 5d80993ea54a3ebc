import math
import random
import re

CARD = re.compile(r"^[np]mos_(lvt|rvt|slvt|sram)$", re.I)
NFIN = re.compile(r"(?i)^nfin=(\S+)$")


def vary(netlist_text, seed, sigma_v=0.015, cells=None):
    """The netlist with a threshold offset (delvtrand) on every BSIM-CMG device of the named subcircuits.

    Offsets are drawn in file order, so one seed always gives the same sample. cells=None varies
    every subcircuit and the top level.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed must be a positive integer, not {seed!r}")
    wanted = None if cells is None else {name.lower() for name in cells}
    generator = random.Random(seed)
    lines = netlist_text.split("\n")
    statements = group_statements(lines)

    inside = None
    for first, last in statements:
        words = strip_comment(" ".join(continuation(lines[index]) for index in range(first, last + 1))).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            continue
        if keyword == ".ends":
            inside = None
            continue
        if not keyword.startswith("n") or not is_device(words):
            continue
        if wanted is not None and inside not in wanted:
            continue
        fins = fin_count(words)
        offset = generator.gauss(0.0, 1.0) * sigma_v / math.sqrt(fins)
        lines[last] = append_parameter(lines[last], f"delvtrand={offset:.6e}")
    return "\n".join(lines)


def group_statements(lines):
    """(first, last) line indices of every statement, joining '+' continuation lines."""
    statements = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and statements:
            statements[-1] = (statements[-1][0], index)
        else:
            statements.append((index, index))
    return statements


def continuation(line):
    stripped = line.lstrip()
    return stripped[1:] if stripped.startswith("+") else line


def strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    return re.split(r"\s\$\s|\s\$|;", " " + text, maxsplit=1)[0]


def is_device(words):
    """True for an instance of a BSIM-CMG card: the model is the first word without '='."""
    for word in words[1:]:
        if "=" in word:
            return False
        if CARD.match(word):
            return True
    return False


def fin_count(words):
    if any(word.lower().startswith("delvtrand=") for word in words):
        raise ValueError(f"{words[0]} already carries delvtrand")
    for word in words:
        match = NFIN.match(word)
        if match:
            try:
                fins = float(match[1])
            except ValueError:
                raise ValueError(f"{words[0]} has nfin={match[1]}, not a number") from None
            if fins <= 0:
                raise ValueError(f"{words[0]} has nfin={match[1]}")
            return fins
    raise ValueError(f"{words[0]} has no nfin")


def append_parameter(line, parameter):
    """Put the parameter before any end-of-line comment so ngspice still reads it."""
    match = re.search(r"\s(\$|;)", line)
    if match:
        return f"{line[:match.start()]} {parameter}{line[match.start():]}"
    return f"{line.rstrip()} {parameter}"

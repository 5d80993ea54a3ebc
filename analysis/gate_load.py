"""Gate fins that each port of a subcircuit reaches, through every level below it: the load
that the logic's outputs see in the analog core, for the flow's SDC."""

import re
from collections import defaultdict
from pathlib import Path

SUBCKT = re.compile(r"(?ms)^\.subckt\s+(\S+)\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends")


class NetlistError(RuntimeError):
    pass


def subcircuits(texts):
    """{name: (pins, body)} from SPICE texts."""
    found = {}
    for text in texts:
        for match in SUBCKT.finditer(text):
            found[match[1]] = (match[2].replace("\n+", " ").split(), match[3])
    return found


def gate_fins(library, top, ports):
    """{port: fins of the FinFET gates it reaches} through every level below top.

    A port that reaches a subcircuit not in the library, a drain, source or body, or any
    element but a FinFET gate or a wire capacitor ({cwire}) raises, since its load is then
    more than the gates that are counted.
    """
    if top not in library:
        raise NetlistError(f"no subcircuit {top}")
    total = defaultdict(int)

    def walk(name, nets):
        for line in library[name][1].replace("\n+", " ").split("\n"):
            line = line.split("$")[0].strip()
            if not line or line.startswith("*") or line.startswith("."):
                continue
            fields = line.split()
            kind = fields[0][0].lower()
            if kind == "n":
                fins = re.search(r"\bnfin=(\d+)", line)
                if any(node in nets for node in (fields[1], fields[3], fields[4])):
                    raise NetlistError(f"{name}: {fields[0]} takes a traced port on a drain, source or body")
                if fields[2] in nets:
                    if not fins:
                        raise NetlistError(f"{name}: {fields[0]} has no nfin")
                    total[nets[fields[2]]] += int(fins[1])
            elif kind == "x":
                nodes = [field for field in fields[1:] if "=" not in field]
                child, nodes = nodes[-1], nodes[:-1]
                reached = {pin: nets[node] for pin, node in zip(library.get(child, ([], ""))[0], nodes) if node in nets}
                if any(node in nets for node in nodes):
                    if child not in library:
                        raise NetlistError(f"{name}: {fields[0]} is {child}, which is not in the library")
                    walk(child, reached)
            elif any(node in nets for node in fields[1:3]):
                if not (kind == "c" and len(fields) > 3 and fields[3] == "{cwire}"):
                    raise NetlistError(f"{name}: {fields[0]} loads a traced port with more than a gate")

    walk(top, {port: port for port in ports})
    return {port: total[port] for port in ports}


def library_from(folder):
    return subcircuits(path.read_text() for path in sorted(Path(folder).glob("*.sp")))

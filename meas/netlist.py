"""SPICE subcircuits read as element lists, to find devices by the nets on their terminals.

An extracted leaf renames its devices (Xf0 to XfN in the merged extraction, and signoff
renumbers them again), so a bench that probes a device finds it by its terminals: a MOS device
by its gate and the two nets on its drain and source, taken in either order, since an
extraction may swap them.
"""

from dataclasses import dataclass

from .errors import MeasurementError


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    rest: str = ""

    def line(self, nodes) -> str:
        """The element again, on other nodes and under its own name."""
        return " ".join([self.name, *nodes, self.rest])


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    elements: tuple


def logical_lines(text: str) -> list[str]:
    """Lines with their '+' continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(line: str) -> Element:
    """An X or M line: its name, its nodes and the subcircuit or model it instantiates."""
    tokens = line.split()
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    if len(positional) < 2:
        raise MeasurementError(f"no nodes and model in {line!r}")
    return Element(tokens[0].lower(), tuple(node.lower() for node in positional[:-1]), positional[-1].lower(),
                   " ".join(tokens[len(positional):]))


def subckts(text: str) -> dict[str, Subckt]:
    """Every .subckt of a netlist, with its X, M and C elements."""
    found = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            if len(tokens) < 2:
                raise MeasurementError(f"unnamed subcircuit: {line!r}")
            ports = tuple(token.lower() for token in tokens[2:] if "=" not in token)
            current = (tokens[1].lower(), ports, [])
        elif word == ".ends":
            if current is None:
                raise MeasurementError(".ends with no .subckt")
            name, ports, elements = current
            found[name] = Subckt(name, ports, tuple(elements))
            current = None
        elif current is not None and word[0] in "xmc":
            current[2].append(element(line))
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return found


def mos(cell: Subckt, kind: str, gate: str, ends: tuple) -> list[Element]:
    """The MOS devices of a cell whose model name holds kind ('nfet' or 'pfet'), whose gate is on
    gate and whose drain and source are on the two nets of ends, in either order."""
    wanted = sorted(net.lower() for net in ends)
    return [e for e in cell.elements
            if len(e.nodes) == 4 and kind in e.model and e.nodes[1] == gate.lower()
            and sorted((e.nodes[0], e.nodes[2])) == wanted]


def between(cell: Subckt, first: str, second: str) -> list[Element]:
    """Elements of a cell with a terminal on each of two nets."""
    return [e for e in cell.elements if first.lower() in e.nodes and second.lower() in e.nodes]

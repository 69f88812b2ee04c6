"""Parallel fingers of an extracted netlist merged into one instance each.

Magic extracts every finger of a multi-finger device as a device of its own. The drawn CSA core
holds about 840 of them, which makes each channel transient about nine times slower than with
the schematic's 40 devices. Fingers on the same four nets with the same model, width and length
are one device electrically, so they are written as one instance with m equal to their count
and their mean junction areas and perimeters. Every other line (the wiring capacitances among
them) is kept as it is.
"""

import argparse
import re
from collections import OrderedDict
from pathlib import Path

from .errors import MeasurementError, command
from .spice import subckt_span

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


def number(token: str) -> float:
    match = VALUE.match(token.strip())
    if match is None:
        raise MeasurementError(f"not a SPICE number: {token!r}")
    value, suffix = match.groups()
    return float(value) * (SCALE[suffix.lower()] if suffix else 1.0)


def merge(netlist: str, cell: str) -> str:
    """The netlist with the parallel MOS fingers of subcircuit CELL merged."""
    lines = netlist.splitlines()
    start, end = subckt_span(lines, cell)

    groups, kept = OrderedDict(), []
    for line in lines[start + 1:end]:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "fet_" not in fields[5]:
            kept.append(line)
            continue
        try:
            params = dict(field.split("=", 1) for field in fields[6:])
        except ValueError:
            raise MeasurementError(f"garbled device line: {line.strip()!r}") from None
        if "m" in params or "w" not in params or "l" not in params:
            raise MeasurementError(f"device line without w and l, or already multiplied: {line.strip()!r}")
        key = (tuple(fields[1:5]), fields[5], number(params["w"]), number(params["l"]))
        groups.setdefault(key, []).append(params)

    merged = []
    for index, ((nets, model, width, length), fingers) in enumerate(groups.items()):
        junctions = " ".join(f"{name}={sum(number(f.get(name, '0')) for f in fingers) / len(fingers):.6g}"
                             for name in JUNCTIONS)
        merged.append(f"Xf{index} {' '.join(nets)} {model} {junctions} w={width:.6g} l={length:.6g} m={len(fingers)}")
    return "\n".join(lines[:start + 1] + merged + kept + lines[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", default="csa_core")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
    except OSError as error:
        raise MeasurementError(str(error)) from None
    Path(args.target).write_text(merge(text, args.cell))
    return 0


if __name__ == "__main__":
    command(main)

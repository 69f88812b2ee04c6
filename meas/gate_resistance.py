"""Effective gate resistance of each side of the input pair, from the drawn fingers.

The kit's MOS models carry no gate resistance and the extraction is capacitance only,
so the poly fingers are seen here: a finger fed at one end counts a third of its poly
resistance, one fed at both ends a twelfth, plus the poly from the gate edge to the
contact, the licon and mcon cuts, and the metal1 bar that feeds each device's row.

Sheet and contact resistances come from the kit's Magic technology file, extract
section, the block of the nominal variants (its values come from the foundry's typical
corner): `resist (allpolynonres)/active`, `resist (allm1)/metal1` in milliohm per square,
and `contact pc,xpc`, `contact mcon` in milliohm per cut.
"""

import argparse
import math
import os
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasurementError, command
from .spice import subckt_span

UNIT = 0.005  # um per internal unit of a magscale 1 2 .mag

# cut rules of the kit's GDS output (squares-grid border size space, um)
LICON_CUT = (0.17, 0.17)
MCON_CUT = (0.17, 0.19)

# metal1 bar under each channel of the pair, as drawn by layout/csa_core.tcl
BAR_WIDTH = 1.0


@dataclass(frozen=True)
class Kit:
    poly: float     # ohm/sq
    metal1: float   # ohm/sq
    licon: float    # ohm per cut on poly
    mcon: float     # ohm per cut


@dataclass(frozen=True)
class Finger:
    width: float    # um, along the poly
    length: float   # um, the gate length
    ends: int       # contacted ends, 1 or 2
    access: float   # um of poly between the gate edge and the contact
    licon_cuts: int
    mcon_cuts: int


def kit_resistances(tech_text: str) -> Kit:
    """Typical sheet and contact resistances from a Magic technology file."""
    match = re.search(r"^\s*variants \(\),\(orig\),\(si\)\s*$(.*?)^\s*variants ", tech_text, re.S | re.M)
    if match is None:
        raise MeasurementError("no nominal variants block in the technology file's extract section")
    block = match.group(1)

    def value(pattern, what):
        found = re.search(pattern + r"\s+(\d+)", block)
        if found is None:
            raise MeasurementError(f"technology file: no {what}")
        return int(found.group(1)) / 1000.0

    return Kit(poly=value(r"resist \(allpolynonres\)/active", "poly sheet resistance"),
               metal1=value(r"resist \(allm1\)/metal1", "metal1 sheet resistance"),
               licon=value(r"contact pc,xpc", "poly contact resistance"),
               mcon=value(r"contact mcon", "mcon resistance"))


def cuts(length: float, size: float, space: float) -> int:
    return max(0, math.floor((length + space + 1e-9) / (size + space)))


def read_mag(text: str) -> dict:
    """Rectangles by layer of a .mag file, in um, and its string properties."""
    layers, properties, layer = {}, {}, None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line.strip("<> \n")
            continue
        fields = line.split()
        if layer == "properties" and fields[:1] == ["string"] and len(fields) >= 2:
            properties[fields[1]] = " ".join(fields[2:])
        elif fields[:1] == ["rect"] and layer is not None:
            if len(fields) != 5:
                raise MeasurementError(f"garbled rect line: {line!r}")
            layers.setdefault(layer, []).append(tuple(int(v) * UNIT for v in fields[1:]))
    if not layers.get("mvpmos"):
        raise MeasurementError("no g5v0d10v5 pfet gate in the cell")
    return {"layers": layers, "properties": properties}


def fingers(mag: dict) -> list:
    """Each gate rectangle of a generated device with the poly contacts at its ends."""
    layers = mag["layers"]
    contacts = layers.get("polycont", [])
    mcons = layers.get("viali", [])
    found = []
    for x0, y0, x1, y1 in layers["mvpmos"]:
        ends = [c for c in contacts if c[0] >= x0 and c[2] <= x1 and (c[1] >= y1 or c[3] <= y0)]
        if not ends:
            raise MeasurementError(f"gate at x = {x0:g} um has no poly contact")
        if len(ends) > 2:
            raise MeasurementError(f"gate at x = {x0:g} um has {len(ends)} poly contacts")
        access = min(c[1] - y1 if c[1] >= y1 else y0 - c[3] for c in ends)
        contact = ends[0]
        over = [m for m in mcons if m == contact]
        licon = cuts(contact[2] - contact[0], *LICON_CUT) * cuts(contact[3] - contact[1], *LICON_CUT)
        mcon = cuts(contact[2] - contact[0], *MCON_CUT) * cuts(contact[3] - contact[1], *MCON_CUT) if over else 0
        if licon == 0 or mcon == 0:
            raise MeasurementError(f"gate at x = {x0:g} um: poly contact without licon or mcon cuts")
        found.append(Finger(y1 - y0, x1 - x0, len(ends), access, licon, mcon))
    return found


def finger_ohm(kit: Kit, finger: Finger) -> float:
    distributed = kit.poly * finger.width / finger.length / (3.0 if finger.ends == 1 else 12.0)
    end = kit.poly * finger.access / finger.length + kit.licon / finger.licon_cuts + kit.mcon / finger.mcon_cuts
    return distributed + end / finger.ends


def device_ohm(kit: Kit, device: list, bar_width: float = BAR_WIDTH) -> float:
    """One generated device: its fingers in parallel behind a metal1 bar at each contacted
    end, fed at one end of the bar, so that the bar counts a third of its resistance."""
    if not device:
        raise MeasurementError("device without fingers")
    parallel = 1.0 / sum(1.0 / finger_ohm(kit, f) for f in device)
    bar_length = _row_length(device)
    bars = max(f.ends for f in device)
    return parallel + kit.metal1 * bar_length / bar_width / 3.0 / bars


def _row_length(device):
    return device[0].length * len(device) + 0.29 * (len(device) + 1)


def side_ohm(kit: Kit, device: list, devices: int) -> float:
    if devices <= 0:
        raise MeasurementError("no device on this side")
    return device_ohm(kit, device) / devices


def devices_by_gate(netlist: str, width: float, length: float, nf: int) -> Counter:
    """Generated devices on each gate net, from the fingers of an extracted netlist (merged
    fingers count m times)."""
    counted = Counter()
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "pfet_g5v0d10v5" not in line:
            continue
        size = dict(field.split("=", 1) for field in fields if "=" in field)
        try:
            if abs(float(size["w"]) - width) < 1e-6 and abs(float(size["l"]) - length) < 1e-6:
                counted[fields[2]] += int(size.get("m", 1))
        except (KeyError, ValueError):
            raise MeasurementError(f"extracted device without w or l: {line.strip()!r}") from None
    return Counter({net: count / nf for net, count in counted.items()})


def pair_ohms(tech_text: str, cell_text: str, netlist: str) -> dict:
    """Effective gate resistance of each side (gate nets in and vref), from the drawn pair device
    and the number of such devices on each gate net of an extracted netlist."""
    kit = kit_resistances(tech_text)
    device = fingers(read_mag(cell_text))
    per_gate = devices_by_gate(netlist, device[0].width, device[0].length, len(device))
    ohms = {}
    for net in ("in", "vref"):
        if per_gate.get(net, 0) < 1 or per_gate[net] != int(per_gate[net]):
            raise MeasurementError(f"gate net {net}: {per_gate.get(net, 0)} devices in the extracted netlist")
        ohms[net] = side_ohm(kit, device, int(per_gate[net]))
    return ohms


def insert_gate_resistors(netlist: str, cell: str, ohms: dict, width: float, length: float) -> str:
    """The netlist with each pair side's gate resistance in series with its gates.

    Inside subcircuit CELL, every pfet finger of the given width and length whose gate is one of
    the nets of ohms gets its gate on NET_g instead, and a resistor joins NET to NET_g.
    """
    lines = netlist.splitlines()
    start, end = subckt_span(lines, cell)
    moved = {net: 0 for net in ohms}
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "pfet_g5v0d10v5" not in fields[5]:
            continue
        size = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            same = abs(float(size["w"]) - width) < 1e-6 and abs(float(size["l"]) - length) < 1e-6
        except (KeyError, ValueError):
            raise MeasurementError(f"device without w or l: {lines[index].strip()!r}") from None
        if same and fields[2] in ohms:
            moved[fields[2]] += 1
            fields[2] += "_g"
            lines[index] = " ".join(fields)
    for net, count in moved.items():
        if count == 0:
            raise MeasurementError(f"no pair finger of {cell} has its gate on {net}")
    resistors = [f"Rgate_{net} {net} {net}_g {ohm:.6g}" for net, ohm in ohms.items()]
    return "\n".join(lines[:end] + resistors + lines[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tech", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"))
    parser.add_argument("--cell", required=True, help="the generated .mag of one pair device")
    parser.add_argument("--netlist", default="build/extracted/csa_core.spice")
    parser.add_argument("--limit", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        kit = kit_resistances(Path(args.tech).read_text())
        mag = read_mag(Path(args.cell).read_text())
        device = fingers(mag)
        per_gate = devices_by_gate(Path(args.netlist).read_text(), device[0].width, device[0].length, len(device))
    except OSError as error:
        raise MeasurementError(str(error)) from None
    print(f"# poly {kit.poly} ohm/sq, licon {kit.licon} ohm, mcon {kit.mcon} ohm, metal1 {kit.metal1} ohm/sq")
    print(f"# {len(device)} fingers a device, {device[0].ends} contacted ends, {device[0].licon_cuts} licon cuts an end")
    worst = 0.0
    for net in ("in", "vref"):
        if per_gate.get(net, 0) < 1 or per_gate[net] != int(per_gate[net]):
            raise MeasurementError(f"gate net {net}: {per_gate.get(net, 0)} devices in the extracted netlist")
        ohm = side_ohm(kit, device, int(per_gate[net]))
        worst = max(worst, ohm)
        print(f"rg_{net}_ohm = {ohm:.4g}")
    return 0 if worst <= args.limit else 1


if __name__ == "__main__":
    command(main)

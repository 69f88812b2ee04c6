"""Saturation margins: |Vds| - |Vdsat| of every device meant to be saturated.

Devices are named by their cell and terminal nets, so that a drawn leaf's extraction, whose
devices carry other names, is probed as its schematic is. A device that is not found is an error,
never a skipped probe.
"""

from dataclasses import dataclass

from . import netlist
from .errors import MeasurementError


@dataclass(frozen=True)
class Device:
    cell: str
    label: str
    kind: str      # nfet or pfet
    gate: str
    ends: tuple    # the nets on drain and source, in either order


@dataclass(frozen=True)
class Probe:
    label: str     # instance path and device, for the log
    path: str      # ngspice's name of the MOS inside the kit's subcircuit


def instances(parent: netlist.Subckt, cell: str) -> list[str]:
    """Names of the instances of a cell inside parent."""
    return [e.name for e in parent.elements if e.name.startswith("x") and e.model == cell.lower()]


def probes(cells: dict, parent: netlist.Subckt, prefix: str, devices) -> list[Probe]:
    """Every instance in the channel of every listed device, as ngspice probes.

    cells maps a cell's name to its subcircuit as simulated (drawn leaves from their extraction),
    parent is the subcircuit that instantiates the leaves, and prefix the path to it
    (xdut.xloops). Each device must match at least one element of each instance of its cell.
    """
    found = []
    for device in devices:
        cell = cells.get(device.cell)
        if cell is None:
            raise MeasurementError(f"cell {device.cell} is not in the netlist")
        paths = instances(parent, device.cell)
        if not paths:
            raise MeasurementError(f"{parent.name} has no instance of {device.cell}")
        matches = netlist.mos(cell, device.kind, device.gate, device.ends)
        if not matches:
            raise MeasurementError(f"{device.cell}: no {device.kind} with its gate on {device.gate} between "
                                   f"{device.ends[0]} and {device.ends[1]} ({device.label})")
        for instance in paths:
            for element in matches:
                # ngspice names a flattened MOS by its letter, then its path: the kit's devices
                # are subcircuits around one M line named after the model
                inner = "m" + element.model if element.name.startswith("x") else ""
                path = "m." + ".".join(part for part in (prefix, instance, element.name, inner) if part)
                found.append(Probe(f"{instance} {device.label} ({element.name})", path))
    return found


def margin_mv(vds: float, vdsat: float) -> float:
    """|Vds| - |Vdsat| in mV, the same for either polarity."""
    return (abs(vds) - abs(vdsat)) * 1e3


def least(margins: dict) -> tuple[str, float]:
    """The label and margin of the least entry."""
    if not margins:
        raise MeasurementError("no margins to compare")
    label = min(margins, key=margins.get)
    return label, margins[label]

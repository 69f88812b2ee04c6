"""Saturation margins at idle: |Vds| - |Vdsat| of every device meant to be saturated, in both
ranges at the bench's 100 nA and at 300 nA of leakage, code 3. Each device is found in the netlist
that signoff simulates by its cell and terminal nets; sat_margin_mv is the least, and the log names
the device."""

import sys

from benches import run
from meas import margins, netlist, spice
from meas.errors import MeasurementError, SimulationError
from meas.margins import Device

LEAKAGE = [100e-9, 300e-9]
CODE = 3
# the leaves' instances sit in ledrion_loops, which the closed channel xdut holds as xloops
PREFIX = "xdut.xloops"

# the shaper amplifiers: PMOS pair on a PMOS tail, NMOS mirror; inputs and the tail's gate line
AMPLIFIER = {
    "cr_pz": ("vd", "inm", "vbp"),
    "sallen_key": ("plus", "fb", "vbp"),
    "ref_buf": ("in", "fb", "pb"),
}

DEVICES = [
    Device("csa_core", "input pair, in side", "pfet", "in", ("tail", "f1")),
    Device("csa_core", "input pair, vref side", "pfet", "vref", ("tail", "f2")),
    Device("csa_core", "folding cascode M3", "nfet", "vbnc", ("out", "f1")),
    Device("csa_core", "folding cascode M4", "nfet", "vbnc", ("o2", "f2")),
    Device("csa_core", "load cascode M5", "pfet", "vbpc", ("out", "p1")),
    Device("csa_core", "load cascode M6", "pfet", "vbpc", ("o2", "p2")),
    Device("csa_load", "tail source", "pfet", "vbtf", ("tc", "vdda")),
    Device("csa_load", "tail cascode", "pfet", "itail", ("tail", "tc")),
    Device("csa_load", "bleeding sink Mn1", "nfet", "vbnf", ("f1", "n1")),
    Device("csa_load", "bleeding sink Mn2", "nfet", "vbnf", ("f2", "n2")),
    Device("csa_load", "load mirror Mp1", "pfet", "o2", ("p1", "s1")),
    Device("csa_load", "load mirror Mp2", "pfet", "o2", ("p2", "s2")),
    Device("out_buf", "pair, input side", "pfet", "n5", ("c1", "tail")),
    Device("out_buf", "pair, feedback side", "pfet", "inv", ("cd", "tail")),
    Device("out_buf", "pair cascode, input side", "pfet", "ibn", ("x1", "c1")),
    Device("out_buf", "pair cascode, feedback side", "pfet", "ibn", ("xd", "cd")),
    Device("out_buf", "load diode", "nfet", "xd", ("xd", "s3")),
    Device("out_buf", "load", "nfet", "xd", ("x1", "s4")),
    Device("out_buf", "tail", "pfet", "pbf", ("tail", "vdda")),
]
for cell, (plus, minus, bias) in AMPLIFIER.items():
    DEVICES += [
        Device(cell, "amplifier pair, input side", "pfet", plus, ("drive", "tail")),
        Device(cell, "amplifier pair, feedback side", "pfet", minus, ("load", "tail")),
        Device(cell, "amplifier load diode", "nfet", "load", ("load", "vssa")),
        Device(cell, "amplifier load", "nfet", "load", ("drive", "vssa")),
        Device(cell, "amplifier tail", "pfet", bias, ("tail", "vdda")),
    ]


def main():
    cells = netlist.subckts(where.netlist.read_text())
    parent = netlist.subckts((run.ROOT / "spice" / "ledrion.spice").read_text())["ledrion_loops"]
    probes = margins.probes(cells, parent, PREFIX, DEVICES)
    lines = ["op", run.START_CHECK_LEAKAGE]
    for index, probe in enumerate(probes):
        lines += [f"let vds_{index} = @{probe.path}[vds]", f"let vdsat_{index} = @{probe.path}[vdsat]",
                  f"print vds_{index} vdsat_{index}"]
    found = {}
    for range_, label in ((1, "800"), (0, "200")):
        for current in LEAKAGE:
            case = f"{label} ns, {current * 1e9:.0f} nA"
            name = f"margins_r{range_}_{current * 1e9:.0f}n"
            params = dict(cdet="270p", range=range_, code=CODE, qin=0, tq="0.5u", ileak=f"{current:g}")
            figures = spice.figures(run.simulate(where, name, params, "\n".join(lines)))
            here = {}
            for index, probe in enumerate(probes):
                try:
                    here[probe.label] = margins.margin_mv(figures[f"vds_{index}"], figures[f"vdsat_{index}"])
                except KeyError:
                    raise MeasurementError(f"{name}: no operating point printed for {probe.label}") from None
            device, least = margins.least(here)
            print(f"# {case}: least margin {least:.0f} mV, {device}")
            for label_, margin in sorted(here.items(), key=lambda item: item[1])[:5]:
                print(f"#   {margin:7.0f} mV  {label_}")
            found.update({f"{label_} at {case}": margin for label_, margin in here.items()})
            print(f"sat_margin_{label}_{current * 1e9:.0f}n_mv = {least:.4g}", flush=True)
    device, least = margins.least(found)
    print(f"# least of all: {device}")
    print(f"sat_margin_mv = {least:.4g}")


where = run.corner()
try:
    main()
except (MeasurementError, SimulationError) as error:
    sys.exit(f"margins: {error}")

"""Overload: 2 pC and 10 pC at 270 pF in both ranges, code 3, each against a run without charge.
It prints the output's recovery time to within 1 mV of its idle run and fails on a stuck state."""

import sys

import numpy as np

from benches import run
from meas import overload, spice
from meas.errors import MeasurementError

CHARGES = (2e-12, 10e-12)
CODE = 3
ONSET = 0.5e-6
TOLERANCE = 1e-3
# records about three times the 10 pC recovery
STOP = {1: 15e-6, 0: 8e-6}
NETS = {"out": "v(out)", "csa": "v(xdut.csa)", "gate_line": "v(xdut.xloops.vgf_hold)"}

where = run.corner()
failed = []


def name_of(range_, charge=None):
    return f"overload_r{range_}_" + ("quiet" if charge is None else f"{charge * 1e12:g}pc")


def record(range_, charge):
    return (f"alter vqamp dc = {(charge or 0) / 18e-9:g}\n{run.record(STOP[range_])}\n"
            f"wrdata {name_of(range_, charge)}.txt {' '.join(NETS.values())} v(vref) v(qamp)*v(qshape)")


for range_, label in ((1, "800"), (0, "200")):
    params = dict(cdet="270p", range=range_, code=CODE, qin=0, tq=f"{ONSET:g}")
    control = "\n".join(record(range_, charge) for charge in (None, *CHARGES))
    run.simulate(where, f"overload_r{range_}", params, control)
    columns = len(NETS) + 2
    quiet = spice.read_wrdata(where.folder / f"{name_of(range_)}.txt", 1 + columns)
    for charge in CHARGES:
        data = spice.read_wrdata(where.folder / f"{name_of(range_, charge)}.txt", 1 + columns)
        key = f"{label}_{charge * 1e12:g}pc"
        try:
            t = data[:, 0]
            nets = {net: data[:, 1 + i] for i, net in enumerate(NETS)}
            idle = {net: np.interp(t, quiet[:, 0], quiet[:, 1 + i]) for i, net in enumerate(NETS)}
            found = overload.recovery(t, nets, idle, ONSET, TOLERANCE)
        except MeasurementError as error:
            failed.append(f"{key}: {error}")
            print(f"# {label} ns, {charge * 1e12:g} pC: {error}")
            continue
        print(f"excursion_{key}_mv = {found.excursion * 1e3:.5g}")
        print(f"recovery_{key}_us = {found.time * 1e6:.4g}")
        for net, distance in found.end.items():
            print(f"end_{net}_{key}_mv = {distance * 1e3:.3g}")

if failed:
    sys.exit("overload: " + "; ".join(failed))

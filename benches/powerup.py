"""Power-up from zero: the idle output's return to the DC operating point."""

import os
import sys

from benches import run
from meas import powerup, spice
from meas.errors import MeasurementError, SimulationError

RAMP = 10e-6
STOP = 1.5e-3
MAX_STEP = 0.5e-6
REFERENCE = 1.3
IBIAS = 10e-6
IGF = 0.5e-6
CODE = 3

try:
    RANGE = int(float(os.environ["SIGNOFF_RANGE"]))
except (KeyError, ValueError) as error:
    raise SimulationError(f"no range from signoff (SIGNOFF_RANGE): {error}") from None
if RANGE not in (0, 1):
    raise SimulationError(f"range {RANGE} is neither 0 nor 1")

where = run.corner()
params = dict(cdet="270p", range=RANGE, code=CODE, qin=0, tq="0.5u")


def ramp(source, level):
    return f"alter @{source}[pwl] = [ 0 0 {RAMP:g} {level:g} ]"


# The DC point with the nodesets, then every source from zero. The transient solves its own
# start with every source at zero; uic would start it from the nodesets instead. The sampling
# switch stays open in both, so that the transient ends in the DC point's circuit.
bits = {name: (CODE >> bit) & 1 for name, bit in (("vtrim2", 2), ("vtrim1", 1), ("vtrim0", 0))}
control = [
    "save v(out) v(vref) v(xdut.csa) v(vdda) v(vrefs)",
    "op",
    run.START_CHECK,
    "let dc_mv = 1e3 * (v(out) - v(vref))",
    "print dc_mv",
    ramp("vsupply", where.vdd),
    ramp("vrefdac", REFERENCE),
    ramp("vrefsdac", REFERENCE),
    ramp("iibias", IBIAS),
    ramp("igf", IGF),
    ramp("vrange", where.vdd * RANGE),
    *(ramp(name, where.vdd * level) for name, level in bits.items()),
    "alter @vclk[pulse] = [ 0 0 0 1n 1n 1 2 ]",
    f"alter @vclkb[pulse] = [ 0 {where.vdd:g} 0 {RAMP:g} 1n 1 2 ]",
    f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
    "wrdata powerup.txt v(out) v(vref)",
    "wrdata powerup_nodes.txt v(vdda) v(vref) v(vrefs) v(xdut.csa) v(out)",
]
text = run.simulate(where, f"powerup_r{RANGE}", params, "\n".join(control))
figures = spice.figures(text)
if "dc_mv" not in figures:
    raise MeasurementError("the DC point's baseline (dc_mv) is missing from the log")
dc = figures["dc_mv"] * 1e-3

data = spice.read_wrdata(where.folder / "powerup.txt", 3)
t, baseline = data[:, 0], data[:, 1] - data[:, 2]
if t[-1] < 0.99 * STOP:
    raise MeasurementError(f"the record ends at {t[-1]:g} s, before {STOP:g} s")

drift = powerup.tail_drift(t, baseline)
print(f"dc_mv = {dc * 1e3:.5g}")
print(f"settled_mv = {powerup.settled_level(t, baseline) * 1e3:.5g}")
print(f"drift_mv = {abs(drift) * 1e3:.4g}")
try:
    powerup.check_settled(t, baseline)
except MeasurementError as error:
    sys.exit(f"powerup: {error}")
print(f"dist_mv = {abs(powerup.settled_level(t, baseline) - dc) * 1e3:.4g}")
print(f"settle_us = {powerup.settling_time(t, baseline, dc) * 1e6:.5g}")

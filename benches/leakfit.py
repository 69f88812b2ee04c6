"""The largest detector leakage at which a 400 fC pulse keeps its peak within 2 % of its value at
the bench's 100 nA, 800 ns, code 3. The bound is bisected in log of the leakage between a point
that fits and one that does not, and interpolated linearly between the last two; a bracket that
cannot be formed (the pulse fits up to the last point tried) is printed as not found.
"""

import math
import sys

from benches import run
from meas import bench, leakage
from meas.errors import MeasurementError

CHARGE = 400e-15
REFERENCE = 100e-9
TOLERANCE = 0.02
FIRST = [300e-9, 1e-6]
LIMITS = (REFERENCE, 3e-6)
STEPS = 4
CODE = 3
STOP = 5e-6
AREA = 18e-9

where = run.corner()


def peak(current):
    """The 400 fC peak at this leakage, less a quiet run from the same operating point."""
    name = f"fit_{current * 1e9:.0f}n"
    control = [f"tran 1n {STOP:g} 0 1n", run.START_CHECK_LEAKAGE, f"wrdata {name}_quiet.txt v(out) v(vref)",
               f"alter vqamp dc = {CHARGE / AREA:g}", f"tran 1n {STOP:g} 0 1n", run.START_CHECK_LEAKAGE,
               f"wrdata {name}_sig.txt v(out) v(vref) v(qamp)*v(qshape)"]
    params = dict(cdet="270p", range=1, code=CODE, qin=0, tq="0.5u", ileak=f"{current:g}")
    run.simulate(where, name, params, "\n".join(control))
    shot = bench.shot(where.folder / f"{name}_sig.txt", where.folder / f"{name}_quiet.txt")
    leakage.check_same_start(shot)
    print(f"# {current * 1e9:7.1f} nA: 400 fC peaks at {shot.pulse.amplitude * 1e3:.2f} mV, out idles "
          f"{shot.idle_mv:.1f} mV above vref", flush=True)
    return shot.pulse.amplitude


def main():
    points = {REFERENCE: peak(REFERENCE)}

    def fits(current):
        if current not in points:
            points[current] = peak(current)
        return abs(points[current] / points[REFERENCE] - 1) <= TOLERANCE

    low, high = LIMITS
    for current in FIRST:
        if fits(current):
            low = current
        else:
            high = current
            break
    else:
        if fits(LIMITS[1]):
            low = LIMITS[1]
    if low < high:
        for _ in range(STEPS):
            middle = math.sqrt(low * high)
            if fits(middle):
                low = middle
            else:
                high = middle
    currents = sorted(points)
    bound = leakage.fit_range(currents, [points[c] for c in currents], REFERENCE, TOLERANCE)
    print(f"fit_high_na = {bound.high * 1e9:.4g}")
    print(f"fit_high_found = {int(bound.high_found)}")


try:
    main()
except MeasurementError as error:
    sys.exit(f"leakfit: {error}")

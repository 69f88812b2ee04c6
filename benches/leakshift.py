"""Gain against detector leakage: the 100 fC peak at 10 nA, 300 nA and 1 uA against its value at
the bench's 100 nA, in both ranges, with the output's idle level at each leakage, and the residual
3 us after a 400 fC peak at 10 nA and 300 nA (800 ns). Code 3.

Each leakage is one deck: a quiet run, whose output is subtracted from each charged run, and one
run per charge. peak_shift_pct is the row: the largest magnitude at 800 ns from 10 nA to 300 nA.
"""

import sys

from benches import run
from meas import bench, leakage, residual
from meas.errors import MeasurementError

LEAKAGE = [10e-9, 100e-9, 300e-9, 1e-6]
REFERENCE = 100e-9
ROW = (10e-9, 300e-9)
CHARGE = 100e-15
LARGE = 400e-15
CODE = 3
# long enough at 800 ns for the residual 3 us after the peak
STOP = {1: 6e-6, 0: 2e-6}
AREA = 18e-9

where = run.corner()


def shots(range_, current, charges):
    """The charged runs of one leakage less its quiet run, by charge."""
    name = f"leak_r{range_}_{current * 1e9:.0f}n"
    stop = STOP[range_]
    control = [f"tran 1n {stop:g} 0 1n", run.START_CHECK_LEAKAGE, f"wrdata {name}_quiet.txt v(out) v(vref)"]
    for charge in charges:
        control += [f"alter vqamp dc = {charge / AREA:g}", f"tran 1n {stop:g} 0 1n", run.START_CHECK_LEAKAGE,
                    f"wrdata {name}_{charge * 1e15:.0f}f.txt v(out) v(vref) v(qamp)*v(qshape)"]
    params = dict(cdet="270p", range=range_, code=CODE, qin=0, tq="0.5u", ileak=f"{current:g}")
    run.simulate(where, name, params, "\n".join(control))
    found = {}
    for charge in charges:
        shot = bench.shot(where.folder / f"{name}_{charge * 1e15:.0f}f.txt", where.folder / f"{name}_quiet.txt")
        leakage.check_same_start(shot)
        found[charge] = shot
    return found


def main():
    shifts = {}
    for range_, label in ((1, "800"), (0, "200")):
        peaks = []
        for current in LEAKAGE:
            tag = f"{current * 1e9:.0f}n"
            charges = [CHARGE, LARGE] if range_ and current in ROW else [CHARGE]
            found = shots(range_, current, charges)
            small = found[CHARGE]
            peaks.append(small.pulse.amplitude)
            print(f"idle_{label}_{tag}_mv = {small.idle_mv:.4g}")
            print(f"peak_{label}_{tag}_mv = {small.pulse.amplitude * 1e3:.5g}")
            print(f"tp_{label}_{tag}_ns = {small.pulse.peaking_time * 1e9:.4g}")
            if LARGE in found:
                big = found[LARGE]
                print(f"resid_{tag}_pct = {residual.residual_pct(big.time, big.signal, big.onset):.4g}")
        deviation = leakage.deviation(LEAKAGE, peaks, REFERENCE)
        for current, share in zip(LEAKAGE, deviation):
            if current != REFERENCE:
                print(f"shift_{label}_{current * 1e9:.0f}n_pct = {share * 100:.4g}")
        shifts[range_] = leakage.largest_shift(LEAKAGE, peaks, *ROW, REFERENCE)
        print(f"# {label} ns: largest shift from 10 nA to 300 nA {shifts[range_] * 100:.3g} %", flush=True)
    print(f"peak_shift_200_pct = {shifts[0] * 100:.4g}")
    print(f"peak_shift_pct = {shifts[1] * 100:.4g}")


try:
    main()
except MeasurementError as error:
    sys.exit(f"leakshift: {error}")

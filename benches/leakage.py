"""Leakage tolerance at 800 ns: idle levels, the CSA's headroom and the 400 fC peak against leakage."""

import csv
import sys

import numpy as np

from benches import run
from meas import bench, leakage, spice
from meas.errors import MeasurementError

# finer steps where the peak leaves the 2 % band, near 50 nA and 850 nA
LEAKAGE = [0, 25e-9, 50e-9, 75e-9, 100e-9, 150e-9, 200e-9, 300e-9, 400e-9, 500e-9, 600e-9,
           700e-9, 750e-9, 800e-9, 825e-9, 850e-9, 875e-9, 900e-9, 950e-9, 1e-6]
REFERENCE = 100e-9
CHARGE = 400e-15
CODE = 3
STOP = 5e-6
SHIFTS = [-0.1 * step for step in range(15)]
SWING_FREQUENCY = 10

# the CSA loop opened at its output as in csa_loop; a DC voltage in the break lifts the
# amplifier's output above the level that Mf and the leakage set on the feedback side
OPEN_CSA = ("xdut in range trim2 trim1 trim0 vref vrefs vgf ibias vdda 0 csa_out csa_fb pz pz sk1 sk1 "
            "sk2 sk2 out out vrefs_int vrefs_int ledrion_loops",
            ".nodeset v(csa_out)={csa_idle} v(csa_fb)={csa_idle}",
            "vinj csa_j csa_out dc 0 ac 0",
            "vsense csa_j csa_fb 0",
            "iinj 0 csa_j dc 0 ac 0")

where = run.corner()


def params(current, charge=0):
    return dict(cdet="270p", range=1, code=CODE, qin=f"{charge:g}", tq="0.5u", ileak=f"{current:g}")


def pulse(current):
    """The 400 fC shot less its quiet run, and the CSA's idle level and top of the pulse."""
    name = f"leak_{current * 1e9:.0f}n"
    control = ["save v(out) v(vref) v(qamp) v(qshape) v(in) v(xdut.csa)",
               f"tran 1n {STOP:g} 0 1n",
               f"wrdata {name}_sig.txt v(out) v(vref) v(qamp)*v(qshape)",
               f"wrdata {name}_sig_csa.txt v(vref) v(in) v(xdut.csa)",
               "alter vqamp dc = 0",
               f"tran 1n {STOP:g} 0 1n",
               f"wrdata {name}_ref.txt v(out) v(vref)",
               f"wrdata {name}_ref_csa.txt v(vref) v(in) v(xdut.csa)"]
    run.simulate(where, name, params(current, CHARGE), "\n".join(control))
    shot = bench.shot(where.folder / f"{name}_sig.txt", where.folder / f"{name}_ref.txt")
    leakage.check_same_start(shot)
    for run_name in ("sig", "ref"):
        data = spice.read_wrdata(where.folder / f"{name}_{run_name}_csa.txt", 4)
        _, csa_idle = leakage.idle_state(data[:, 0], data[:, 1], data[:, 2], data[:, 3], shot.onset)
        if run_name == "sig":
            csa_top = float(np.max(data[:, 3] - data[:, 1]))
    return shot, csa_idle, csa_top


def swing(current):
    """The CSA output's linear limit above vref, from the loop gain at 10 Hz with the output lifted."""
    name = f"swing_{current * 1e9:.0f}n"
    control = [f"foreach shift {' '.join(f'{shift:.2f}' for shift in SHIFTS)}",
               "alter vinj dc = $shift",
               "op",
               "let lift = v(csa_out) - v(vref)",
               "let offset = v(in) - v(vref)",
               "let vref_level = v(vref)",
               'echo "swing op $shift $&lift $&offset $&vref_level"',
               "alter vinj ac = 1",
               f"ac lin 1 {SWING_FREQUENCY} {SWING_FREQUENCY}",
               "let tv = -v(csa_out) / v(csa_fb)",
               "let tv_re = real(tv)",
               "let tv_im = imag(tv)",
               'echo "swing tv $&tv_re $&tv_im"',
               "alter vinj ac = 0",
               "alter iinj ac = 1",
               f"ac lin 1 {SWING_FREQUENCY} {SWING_FREQUENCY}",
               "let ti = i(vinj) / i(vsense)",
               "let ti_re = real(ti)",
               "let ti_im = imag(ti)",
               'echo "swing ti $&ti_re $&ti_im"',
               "alter iinj ac = 0",
               "end"]
    text = run.simulate(where, name, params(current), "\n".join(control), circuit=OPEN_CSA)
    sweep = leakage.read_swing(text, len(SHIFTS))
    leakage.check_open_start(sweep)
    return leakage.linear_limit(sweep.level, sweep.loop_gain)


rows = []
for current in LEAKAGE:
    shot, csa_idle, csa_top = pulse(current)
    limit = swing(current)
    rows.append(dict(leakage_na=current * 1e9, out_idle_mv=shot.idle_mv, csa_idle_mv=csa_idle * 1e3,
                     csa_limit_mv=limit * 1e3, headroom_mv=(limit - csa_idle) * 1e3,
                     csa_top_mv=csa_top * 1e3, peak_mv=shot.pulse.amplitude * 1e3,
                     tp_ns=shot.pulse.peaking_time * 1e9))
    print(f"# {current * 1e9:6.1f} nA: out idles {shot.idle_mv:7.2f} mV and the CSA {csa_idle * 1e3:7.2f} mV "
          f"above vref; CSA linear to {limit * 1e3:7.1f} mV, headroom {(limit - csa_idle) * 1e3:6.1f} mV; "
          f"400 fC peaks at {shot.pulse.amplitude * 1e3:7.2f} mV after {shot.pulse.peaking_time * 1e9:5.1f} ns",
          flush=True)

currents = [row["leakage_na"] * 1e-9 for row in rows]
peaks = [row["peak_mv"] for row in rows]
try:
    leakage.check_rising(currents, [row["out_idle_mv"] for row in rows], "the output's idle level")
    leakage.check_rising(currents, [row["csa_idle_mv"] for row in rows], "the CSA's idle level")
    deviation = leakage.deviation(currents, peaks, REFERENCE)
    fit = leakage.fit_range(currents, peaks, REFERENCE)
except MeasurementError as error:
    sys.exit(f"leakage: {error}")

with open(where.folder / "leakage.csv", "w", newline="") as table:
    writer = csv.DictWriter(table, fieldnames=[*rows[0], "deviation_pct"])
    writer.writeheader()
    for row, share in zip(rows, deviation):
        writer.writerow({**{key: f"{value:.6g}" for key, value in row.items()}, "deviation_pct": f"{share * 100:.4g}"})

print(f"fit_high_na = {fit.high * 1e9:.4g}")
print(f"fit_high_found = {int(fit.high_found)}")
print(f"fit_low_na = {fit.low * 1e9:.4g}")
print(f"fit_low_found = {int(fit.low_found)}")
print(f"headroom_least_mv = {min(row['headroom_mv'] for row in rows):.4g}")

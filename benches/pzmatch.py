"""Pole-zero match: the CR network's admittance against twice the CSA's feedback admittance.

The CSA's feedback admittance Yf is taken in the closed channel, as an AC current into in over
the voltage across the feedback, so it holds the finite loop gain (Ctot/A) and the drawn core's
wiring. The CR network's admittance Ycr is the current that Cd and the pole-zero copies put into
vd, held at its own operating point, per volt at the CSA output; the copies sit at the bias that
the channel gives them at that leakage. The pole-zero cancels where Ycr = 2 Yf over the band.
"""

import sys

import numpy as np

from benches import run
from meas import netlist, spice
from meas.errors import MeasurementError

LEAKAGE = [0, 10e-9, 45e-9, 100e-9, 300e-9, 1e-6]
CDETS = ["270p", "0"]
COPIES = 2
BAND = "dec 10 50k 1meg"
PROBE_HZ = 200e3

where = run.corner()
range_ = int(sys.argv[1]) if len(sys.argv) > 1 else 1
cells = netlist.subckts(where.netlist.read_text())
network = netlist.between(cells["cr_pz"], "vd", "in")
core = cells["csa_core"]
loop = [e for e in core.elements if "in" in e.nodes and ("fb" in e.nodes or "out" in e.nodes)]
if not network or not loop:
    sys.exit("pzmatch: no element between vd and in in cr_pz, or between in and fb in csa_core")


def at(freq, values, f):
    return complex(np.interp(np.log(f), np.log(freq), values.real), np.interp(np.log(f), np.log(freq), values.imag))


def feedback(current, cdet):
    name = f"yf_{current * 1e9:.0f}n_{cdet}"
    params = dict(cdet=cdet, range=range_, code=3, qin=0, tq="0.5u", ileak=f"{current:g}")
    control = f"""
op
{run.START_CHECK_LEAKAGE}
let dc_csa = v(xdut.csa)
let dc_vd = v(xdut.xloops.xpz.vd)
let dc_gate = v(xdut.xloops.vgf_hold)
let dc_in = v(in)
print dc_csa dc_vd dc_gate dc_in
alter iinj ac = 1
ac {BAND}
let yf = -1 / (v(xdut.csa) - v(in))
let gain = -v(xdut.csa) / v(in)
wrdata {name}.txt yf gain
"""
    text = run.simulate(where, name, params, control, circuit=(*run.CHANNEL, "iinj 0 in dc 0 ac 0"))
    dc = spice.figures(text)
    data = spice.read_wrdata(where.folder / f"{name}.txt", 5)
    gain = at(data[:, 0], data[:, 3] + 1j * data[:, 4], PROBE_HZ)
    print(f"# {name}: the CSA's open-loop gain at {PROBE_HZ / 1e3:g} kHz, -v(csa)/v(in), is {abs(gain):.4g} "
          f"at {np.degrees(np.angle(gain)):.1f} deg")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], dc


def standalone(name, elements, nodes, held, driven):
    """Current into the held node per volt on the driven one, the other nodes held at their
    operating points: nodes maps each cell net to a deck node, held and driven give the deck
    node and its DC level."""
    lines = [f"* {name}", f".include {where.header}", f".include {where.netlist}",
             f"vdrive vdrive 0 dc {driven:.6g} ac 1", f"vheld vheld 0 dc {held:.6g}"]
    lines += [f"v{node} {node} 0 dc {level:.6g}" for node, level in nodes.items() if isinstance(level, float)]
    names = {net: (net if isinstance(level, float) else level) for net, level in nodes.items()}
    lines += [e.line([names.get(node, "0") for node in e.nodes]) for e in elements]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "op", f"ac {BAND}",
              "let y = i(vheld)", f"wrdata {name}.txt y", ".endc", ".end"]
    deck = where.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    spice.run(deck, where.folder)
    data = spice.read_wrdata(where.folder / f"{name}.txt", 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def cr_network(current, dc):
    return standalone(f"ycr_{current * 1e9:.0f}n", network,
                      {"vd": "vheld", "in": "vdrive", "vgf": dc["dc_gate"]}, dc["dc_vd"], dc["dc_csa"])


def feedback_network(current, dc):
    return standalone(f"yfn_{current * 1e9:.0f}n", loop,
                      {"in": "vheld", "fb": "vdrive", "out": "vdrive", "vgf": dc["dc_gate"]}, dc["dc_in"], dc["dc_csa"])


print(f"# CR network: {', '.join(e.name for e in network)}; {COPIES} copies of Mf; range {range_}")
for current in LEAKAGE:
    label = f"{current * 1e9:.0f}n"
    freq, yf, dc = feedback(current, "270p")
    freq0, yf0, _ = feedback(current, "0")
    fcr, ycr = cr_network(current, dc)
    _, yfn = feedback_network(current, dc)
    if len(fcr) != len(freq) or np.max(np.abs(fcr / freq - 1)) > 1e-6:
        raise MeasurementError("the two decks swept different frequencies")
    omega = 2 * np.pi * freq
    cf = yf.imag / omega
    ccr = ycr.imag / omega / COPIES
    gf, gcr = yf.real, ycr.real / COPIES
    w = 2 * np.pi * PROBE_HZ
    print(f"cf_eff_{label}_pf = {at(freq, yf, PROBE_HZ).imag / w * 1e12:.4g}")
    print(f"cf_eff_0pf_{label}_pf = {at(freq0, yf0, PROBE_HZ).imag / w * 1e12:.4g}")
    print(f"ccr_half_{label}_pf = {at(freq, ycr, PROBE_HZ).imag / w / COPIES * 1e12:.4g}")
    print(f"cf_net_{label}_pf = {at(freq, yfn, PROBE_HZ).imag / w * 1e12:.4g}")
    print(f"gf_net_{label}_us = {at(freq, yfn, PROBE_HZ).real * 1e6:.4g}")
    print(f"gf_{label}_us = {at(freq, yf, PROBE_HZ).real * 1e6:.4g}")
    print(f"gcr_half_{label}_us = {at(freq, ycr, PROBE_HZ).real / COPIES * 1e6:.4g}")
    ratio = ycr / COPIES / yf
    print(f"# {label}: Ycr/2Yf from 50 kHz to 1 MHz: magnitude {np.min(np.abs(ratio)):.4f} to "
          f"{np.max(np.abs(ratio)):.4f}, phase {np.degrees(np.min(np.angle(ratio))):.2f} to "
          f"{np.degrees(np.max(np.angle(ratio))):.2f} deg; Cf_eff {np.min(cf) * 1e12:.4f} to {np.max(cf) * 1e12:.4f} pF, "
          f"Ccr/2 {np.min(ccr) * 1e12:.4f} to {np.max(ccr) * 1e12:.4f} pF; Gf {gf[0] * 1e6:.4g} uS, Gcr/2 {gcr[0] * 1e6:.4g} uS "
          f"at 50 kHz; CSA {dc['dc_csa']:.4f} V, vd {dc['dc_vd']:.4f} V", flush=True)

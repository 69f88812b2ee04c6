"""Decks that the command benches write, run and read back."""

import os
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from meas import bench, enc, pulse, spice
from meas.errors import MeasurementError, SimulationError

ROOT = Path(__file__).resolve().parents[1]
TRIM_TEMP = 27
START_CHECK = f".include {ROOT / 'benches' / 'start_check.ctl'}"
# the same for a deck that moves the detector's leakage, which moves the idle levels
START_CHECK_LEAKAGE = f".include {ROOT / 'benches' / 'start_check_leakage.ctl'}"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path


def corner() -> Corner:
    """The corner that signoff hands to a command bench."""
    try:
        env = os.environ
        return Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                      float(env["SIGNOFF_TEMP"]), Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]),
                      Path(env["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is not set") from None


CHANNEL = ("xdut in out range trim2 trim1 trim0 vref vrefs vgf ibias vdda 0 ledrion",
           ".nodeset v(xdut.csa)={csa_idle}")


def simulate(where: Corner, name: str, params: dict, control: str, temp=None, may_fail=(),
             circuit=CHANNEL) -> str:
    """Write deck NAME.sp with the circuit (the closed channel unless given), the fixture and the
    given control block, and run it."""
    lines = [f"* {name}",
             f".include {where.header}",
             f".include {where.netlist}",
             f".include {ROOT / 'spice' / 'ledrion.spice'}",
             f".include {ROOT / 'benches' / 'fixture.spice'}",
             ".param " + " ".join(f"{key}={value}" for key, value in params.items())]
    # the last .temp card holds, so a trim search runs at 27 C at any corner
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [*circuit,
              ".control", "set num_threads=1", "set wr_singlescale", "set csa_node = xdut.csa",
              control.strip(), ".endc", ".end"]
    deck = where.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return spice.run(deck, where.folder, may_fail=set(may_fail))


def record(stop: float) -> str:
    """A transient from the DC point, whose start state is checked before the charge."""
    return f"tran 1n {stop:g} 0 1n\n{START_CHECK}"


def shot(where: Corner, name: str, range_: int, code: int, charge: float, stop: float,
         temp=None, quiet=True, csa=False, cdet="270p") -> bench.Shot:
    """One charge through the channel, with a quiet run to subtract when asked.

    With csa, the CSA output of the charged run goes to NAME_csa.txt as well.
    """
    params = dict(cdet=cdet, range=range_, code=code, qin=f"{charge:g}", tq="0.5u")
    control = [record(stop), f"wrdata {name}_sig.txt v(out) v(vref) v(qamp)*v(qshape)"]
    if csa:
        control.append(f"wrdata {name}_csa.txt v(xdut.csa)")
    if quiet:
        control += ["alter vqamp dc = 0", record(stop), f"wrdata {name}_ref.txt v(out) v(vref)"]
    simulate(where, name, params, "\n".join(control), temp=temp)
    if quiet:
        return bench.shot(where.folder / f"{name}_sig.txt", where.folder / f"{name}_ref.txt")
    return bench.shot(where.folder / f"{name}_sig.txt")


def stop_for(range_: int) -> float:
    return 5e-6 if range_ else 2e-6


def peaking_time(where: Corner, range_: int, code: int, temp=None) -> float:
    """Peaking time of a 100 fC pulse, in seconds."""
    name = f"tp_r{range_}_c{code}_{'t' if temp is None else 'trim'}"
    return shot(where, name, range_, code, 100e-15, stop_for(range_), temp=temp, quiet=False).pulse.peaking_time


def trim_code(where: Corner, range_: int) -> int:
    """The trim code for this process, found at 27 C with the corner's supply."""
    from meas.trim import search_code
    target = 800e-9 if range_ else 200e-9
    code, _, tried = search_code(lambda code: peaking_time(where, range_, code, temp=TRIM_TEMP), target)
    for tried_code, tp in sorted(tried.items()):
        print(f"# trim search, range {range_}: code {tried_code} peaks at {tp * 1e9:.1f} ns")
    return code


def with_gate_resistance(where: Corner) -> tuple[Corner, dict]:
    """The corner with its extracted CSA core's pair gates behind their drawn poly resistance.

    The kit's MOS models have no gate resistance and the core is extracted with capacitance
    only, so each side's effective gate resistance is computed from the drawn pair device
    (build/layout) and put in series with that side's gates.
    """
    from meas import gate_resistance
    layout = ROOT / "build" / "layout"
    try:
        tech = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech")).read_text()
        cell = (layout / f"{(layout / 'pair_cell').read_text().strip()}.mag").read_text()
        netlist = where.netlist.read_text()
    except OSError as error:
        raise SimulationError(f"gate resistance: {error}") from None
    lines = netlist.splitlines()
    start, end = spice.subckt_span(lines, "csa_core")
    ohms = gate_resistance.pair_ohms(tech, cell, "\n".join(lines[start:end]))
    device = gate_resistance.fingers(gate_resistance.read_mag(cell))[0]
    changed = where.folder / "cells_gate_resistance.spice"
    changed.write_text(gate_resistance.insert_gate_resistors(netlist, "csa_core", ohms, device.width, device.length))
    return replace(where, netlist=changed), ohms


def output_noise(where: Corner, name: str, params: dict, contributors=None) -> tuple:
    """.noise at the output with every device's density: frequencies (Hz) and the output noise
    density (V/rtHz) summed over devices. With contributors, the integrated total of each device
    goes to that file in the run folder. vrefdac only names the input.

    The kit's model gives NaN thermal noise for a fully-on nfet switch: such devices are left out
    of the sum and named in the log, and the sum is checked against ngspice's total where it exists.
    """
    control = f"""
set filetype=ascii
op
{START_CHECK}
alter vrefdac ac = 1
noise v(out) vrefdac dec 50 1k 1g 1
setplot noise1
write {name}.raw
"""
    if contributors:
        control += f"setplot noise2\nprint all > {contributors}\n"
    simulate(where, name, params, control)
    spectra = spice.read_raw_ascii(where.folder / f"{name}.raw")
    density, left_out = enc.device_spectra_sum(spectra)
    freq, total = spectra["frequency"], spectra["onoise_spectrum"]
    valid = int(np.argmin(np.isfinite(total))) if not np.all(np.isfinite(total)) else total.size
    if valid < 2:
        raise MeasurementError("ngspice's total output noise is NaN from the start of the sweep")
    band = dict(f_lo=freq[0], f_hi=freq[valid - 1])
    ours = enc.integrated_noise(freq[:valid], density[:valid], **band)
    theirs = enc.integrated_noise(freq[:valid], total[:valid], **band)
    if abs(ours / theirs - 1) > 0.02:
        raise MeasurementError(f"device sum {ours:.4g} V differs from ngspice's total {theirs:.4g} V below {band['f_hi']:.3g} Hz")
    for device in left_out:
        print(f"# noise of {device} is NaN in the kit model: left out of the sum (a fully-on switch)")
    return freq, density

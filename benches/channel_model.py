"""The channel model fitted at the corner that signoff hands over, and decks that run it.

The transistor channel is simulated for the AC response of each block in place at 270 pF and at
0 pF (each block loaded by its real neighbour: the probes sit on the nets between the blocks),
for its output noise at the same two capacitances, for a 100 fC pulse at 270 pF and for the
output's settled change over a step of input current. meas.modelfit turns these into the parameters of
model/ledrion.va, which build/model/ledrion.osdi holds compiled; signoff's [spice] osdi entry
loads it into every ngspice run.
"""

import json
from dataclasses import dataclass, replace

import numpy as np

from benches import run
from meas import bench, enc, modelfit, pileup, pulse, spice
from meas.errors import MeasurementError

CODE = 3
CHARGE = 100e-15
BENCH_LEAKAGE = 100e-9
DETECTOR = modelfit.Detector()
# the blocks' nets, from the CSA input to the output; n5 is R5 C5's node in the buffer cell
PROBES = ["in", "xdut.csa", "xdut.pz", "xdut.sk1", "xdut.sk2", "xdut.xloops.xbuf.n5", "out"]
AC_SWEEP = "dec 20 10 1g"
# the output noise at two capacitances tells the series noise from the rest
NOISE_CDETS = (270e-12, 0.0)
# A relative error of a block at f moves the pulse's peak in proportion to |H(f)| f per unit of
# log f, H being the channel's transimpedance, and the output noise power in proportion to S(f) f:
# the fits weigh each frequency so, down to this share of the largest
WEIGHT_FLOOR = 1e-3
# DC transimpedance: a step on top of the bench detector's leakage, about what 100 fC at 100 kHz adds
DC_STEP = 10e-9


def _weight(freq, level):
    w = np.asarray(level) * freq
    return np.maximum(w / np.max(w), WEIGHT_FLOOR)


@dataclass(frozen=True)
class Transistors:
    """What the transistor channel gave at this corner and range."""
    peak: float          # V, 100 fC
    peaking_time: float  # s
    tail: float          # share of the peak left 3 us after it (800 ns) or 1 us (200 ns)
    h0: float            # ohm, settled output change per unit of a step of input current
    noise_freq: np.ndarray
    noise_density: np.ndarray  # V/rtHz, at 270 pF
    spectra: dict              # detector capacitance -> (frequencies, V/rtHz)


def stop_for(range_: int) -> float:
    """A pulse record long enough for the tail 3 us (800 ns) or 1 us (200 ns) after the peak."""
    return run.stop_for(range_) + (2e-6 if range_ else 1e-6)


def tail_after(range_: int) -> float:
    return 3e-6 if range_ else 1e-6


def _read_ac(path):
    data = spice.read_wrdata(path, 1 + 2 * len(PROBES))
    freq = data[:, 0]
    nets = {net: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i, net in enumerate(PROBES)}
    return freq, nets


def transistor_ac(where: run.Corner, range_: int, cdets=(270e-12, 0.0)) -> tuple:
    """AC responses of the nets between the blocks, per unit of current drawn from the detector,
    at each detector capacitance. The AC source sits where the charge source does."""
    nets = " ".join(f"v({net})" for net in PROBES)
    out = {}
    for cdet in cdets:
        name = f"ac_r{range_}_c{cdet * 1e12:.0f}"
        params = dict(cdet=f"{cdet:g}", range=range_, code=CODE, qin=0, tq="0.5u")
        control = (f"op\n{run.START_CHECK}\nlet vin0 = v(in)\nlet vout0 = v(out)\nprint vin0\nprint vout0\n"
                   f"ac {AC_SWEEP}\nwrdata {name}.txt {nets}")
        log = run.simulate(where, name, params, control, circuit=(*run.CHANNEL, "iac det 0 dc 0 ac 1"))
        freq, out[cdet] = _read_ac(where.folder / f"{name}.txt")
        levels = spice.figures(log)
        if "vin0" not in levels or "vout0" not in levels:
            raise MeasurementError(f"{name}: the idle levels were not printed")
        out[cdet]["idle"] = (levels["vin0"], levels["vout0"])
    return freq, out


def fit_blocks(freq, ac: dict) -> modelfit.Channel:
    """Each block's parameters from its response in place, and the idle levels of the DC point
    at 270 pF."""
    main = ac[DETECTOR.cdet]
    weight = _weight(freq, np.abs(main["out"]))
    csa = modelfit.fit_csa(freq, {c: nets["xdut.csa"] for c, nets in ac.items()}, DETECTOR, weight)
    ratio = lambda a, b: main[a] / main[b]
    cr = modelfit.fit_cr(freq, ratio("xdut.pz", "xdut.csa"), csa.rf * csa.cf, weight)
    sk1 = modelfit.fit_second_order(freq, ratio("xdut.sk1", "xdut.pz"), weight)
    sk2 = modelfit.fit_second_order(freq, ratio("xdut.sk2", "xdut.sk1"), weight)
    pole5 = modelfit.fit_first_order(freq, ratio("xdut.xloops.xbuf.n5", "xdut.sk2"), weight)
    buf = modelfit.fit_first_order(freq, ratio("out", "xdut.xloops.xbuf.n5"), weight)
    vin0, vout0 = main["idle"]
    return modelfit.Channel(csa, cr, sk1, sk2, pole5, buf, vin0=vin0, vout0=vout0)


STEP_CONTROL = """op
{check}
let out_idle = v(out)
print out_idle
alter istep dc = {step:g}
op
{check}
let out_step = v(out)
print out_step"""


def _step_figures(log: str, name: str) -> float:
    levels = spice.figures(log)
    if "out_idle" not in levels or "out_step" not in levels:
        raise MeasurementError(f"{name}: the output levels of the step were not printed")
    return modelfit.step_transimpedance(levels["out_idle"], levels["out_step"], DC_STEP)


def transistor_dc(where: run.Corner, range_: int) -> float:
    """The transistors' DC transimpedance, ohm: the settled output over DC_STEP drawn from the
    detector node on top of the bench's leakage, from two operating points, each start-checked."""
    name = f"dc_r{range_}"
    params = dict(cdet="270p", range=range_, code=CODE, qin=0, tq="0.5u")
    control = STEP_CONTROL.format(check=run.START_CHECK, step=DC_STEP)
    log = run.simulate(where, name, params, control, circuit=(*run.CHANNEL, "istep det 0 dc 0"))
    return _step_figures(log, name)


def transistor_figures(where: run.Corner, range_: int, noise_where: run.Corner) -> Transistors:
    """The 100 fC pulse (less a run without charge), the DC transimpedance and the output noise,
    at code 3."""
    stop = stop_for(range_)
    shot = run.shot(where, f"tr_r{range_}", range_, CODE, CHARGE, stop)
    tail = tail_share(shot.time, shot.signal, shot.pulse, tail_after(range_))
    spectra = {}
    for cdet in NOISE_CDETS:
        params = dict(cdet=f"{cdet:g}", range=range_, code=CODE, qin=0, tq="0.5u")
        spectra[cdet] = run.output_noise(noise_where, f"noise_r{range_}_c{cdet * 1e12:.0f}", params)
    freq, density = spectra[DETECTOR.cdet]
    h0 = transistor_dc(where, range_)
    return Transistors(shot.pulse.amplitude, shot.pulse.peaking_time, tail, h0, freq, density, spectra)


def tail_share(t, v, p: pulse.Pulse, after: float) -> float:
    when = p.t_peak + after
    if when > t[-1]:
        raise MeasurementError(f"the record ends before {after * 1e6:g} us after the peak")
    return (pulse.value_at(t, v, when) - p.idle) / p.amplitude


def fit(where: run.Corner, range_: int, noise_where: run.Corner) -> tuple[modelfit.Channel, Transistors]:
    """The model fitted to the transistor channel at this corner and range, with the transistor
    channel's own figures. The blocks' fits are moved onto the transistors' DC transimpedance and
    tail before the noise is fitted. Noise comes from noise_where, which may carry the pair's gate
    resistance."""
    freq, ac = transistor_ac(where, range_)
    trans = transistor_figures(where, range_, noise_where)
    blocks = fit_blocks(freq, ac)
    after = tail_after(range_)
    channel = modelfit.match_dc_and_tail(blocks, DETECTOR, trans.h0, trans.tail, after)
    out = ac[DETECTOR.cdet]["out"]
    print(f"# range {range_}, transistors: {out[0].real * 1e-3:.5g} kohm at {freq[0]:g} Hz, {trans.h0 * 1e-3:.5g} kohm "
          f"over the step; tail {trans.tail * 100:.4g} % from the 100 fC pulse, "
          f"{modelfit.small_signal_tail(freq, out, after) * 100:.4g} % from their AC response")
    print(f"# range {range_}, the blocks' fits alone: {modelfit.dc_transimpedance(blocks) * 1e-3:.5g} kohm, tail "
          f"{modelfit.pulse_tail(blocks, DETECTOR, after) * 100:.4g} %; moved onto the transistors' with Rf "
          f"{(channel.csa.rf / blocks.csa.rf - 1) * 100:+.3g} % and tau_z {(channel.cr.tau_z / blocks.cr.tau_z - 1) * 100:+.3g} %",
          flush=True)
    spectra, weights = {}, {}
    for cdet, (f, density) in trans.spectra.items():
        if not np.array_equal(f, trans.noise_freq):
            raise MeasurementError("the noise runs were swept over different frequencies")
        spectra[cdet] = density ** 2
        weights[cdet] = _weight(f, density ** 2)
    noise = modelfit.fit_noise(trans.noise_freq, spectra, channel, DETECTOR, BENCH_LEAKAGE, weights)
    return replace(channel, noise=noise), trans


# --- decks of the compiled model -----------------------------------------------------------------

def _model_deck(channel: modelfit.Channel, cdet: float, analysis: str, charge=0.0, source="",
                options="") -> str:
    p = channel.instance_parameters()
    card = " ".join(f"{k}={v:.9g}" for k, v in p.items())
    return f"""* Ledrion model
{options}
.param cdet={max(cdet, 1e-15):g} qin={charge:g} tq=0.5u
* the bench detector: Cdet, 2 ohm and 5 nH; its leakage's shot noise is the model's ileak
cdet det 0 {{cdet}}
rdet det det_s 2
ldet det_s in 5n
bq det 0 i = v(qamp) * v(qshape)
vqamp qamp 0 dc {{qin / 18n}}
vqshape qshape 0 pwl(0 0 {{tq}} 0 {{tq + 2n}} 1 {{tq + 18n}} 1 {{tq + 20n}} 0)
{source}
nch in out 0 ledrion_fit
.model ledrion_fit ledrion {card}
.control
set num_threads=1
set wr_singlescale
{analysis.strip()}
.endc
.end
"""


def run_model(where: run.Corner, name: str, deck: str) -> str:
    path = where.folder / f"{name}.sp"
    path.write_text(deck)
    return spice.run(path, where.folder)


def model_pulse(where: run.Corner, name: str, channel: modelfit.Channel, range_: int,
                cdet=DETECTOR.cdet, charge=CHARGE) -> tuple[np.ndarray, np.ndarray, pulse.Pulse]:
    stop = stop_for(range_)
    analysis = f"tran 1n {stop:g} 0 1n\nwrdata {name}.txt v(out) v(qamp)*v(qshape)"
    run_model(where, name, _model_deck(channel, cdet, analysis, charge))
    data = spice.read_wrdata(where.folder / f"{name}.txt", 3)
    t, v, current = data[:, 0], data[:, 1], data[:, 2]
    onset, centroid, _ = bench.charge_timing(t, current, name)
    return t, v, pulse.find_peak(t, v, onset, origin=centroid)


# A long record's steps follow the truncation error alone, held tight, so that the quiet stretches
# between events cost few steps: an isolated 100 fC pulse at 800 ns peaks within 0.05 % of a run in
# 1 ns steps
TRAIN_OPTIONS = ".options reltol=1e-5 trtol=1"


def model_train(where: run.Corner, name: str, channel: modelfit.Channel, train: pileup.Train,
                stop: float, cdet=DETECTOR.cdet) -> tuple[np.ndarray, np.ndarray]:
    """The model's output for a train of events, each the bench's charge shape."""
    points = pileup.pwl_points(train)
    body = "\n".join(f"+ {t:.12g} {i:.9g}" for t, i in points)
    source = f"itrain det 0 pwl(\n{body}\n+ )"
    # steps at the sources' corners can be shorter than ten digits of a 0.1 s record resolve
    analysis = f"tran 1n {stop:g} 0 2u\nset numdgt=15\nwrdata {name}.txt v(out)"
    run_model(where, name, _model_deck(channel, cdet, analysis, source=source, options=TRAIN_OPTIONS))
    data = spice.read_wrdata(where.folder / f"{name}.txt", 2)
    return data[:, 0], data[:, 1]


def model_dc(where: run.Corner, name: str, channel: modelfit.Channel) -> float:
    """The compiled model's DC transimpedance, ohm, from the same step as the transistors'."""
    analysis = STEP_CONTROL.format(check="", step=DC_STEP)
    log = run_model(where, name, _model_deck(channel, DETECTOR.cdet, analysis, source="istep det 0 dc 0"))
    return _step_figures(log, name)


def model_noise(where: run.Corner, name: str, channel: modelfit.Channel, cdet=DETECTOR.cdet):
    analysis = f"""set filetype=ascii
noise v(out) iin dec 50 1k 1g 1
setplot noise1
write {name}.raw"""
    run_model(where, name, _model_deck(channel, cdet, analysis, source="iin det 0 dc 0 ac 1"))
    spectra = spice.read_raw_ascii(where.folder / f"{name}.raw")
    return np.asarray(spectra["frequency"]), np.asarray(spectra["onoise_spectrum"])


def model_enc(where: run.Corner, name: str, channel: modelfit.Channel, range_: int, cdet=DETECTOR.cdet) -> float:
    """ENC of the model: its integrated output noise over its peak per electron at 100 fC."""
    _, _, p = model_pulse(where, f"{name}_pulse", channel, range_, cdet)
    freq, density = model_noise(where, f"{name}_noise", channel, cdet)
    return enc.enc_electrons(freq, density, p.amplitude, CHARGE)


def save(where: run.Corner, range_: int, channel: modelfit.Channel) -> None:
    """The fitted parameters, for the record of the run."""
    path = where.folder / f"model_r{range_}.json"
    path.write_text(json.dumps(channel.instance_parameters(), indent=1) + "\n")


def each_range():
    """For the corner that signoff hands over, the model fitted in each range (800 ns, then 200 ns),
    its parameters saved in the run folder: (corner, corner with the pair's gate resistance, range,
    label, model, transistor figures)."""
    where = run.corner()
    noise_where, _ = run.with_gate_resistance(where)
    for range_, label in ((1, "800"), (0, "200")):
        channel, trans = fit(where, range_, noise_where)
        save(where, range_, channel)
        yield where, noise_where, range_, label, channel, trans

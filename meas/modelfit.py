"""The channel model's equations and the fits that take its parameters from block simulations.

Each block's transfer function is written here as model/ledrion.va writes it, so that the
parameters fitted to the transistor channel's AC responses are the ones that the compiled model
runs. Frequencies are in Hz, time constants in seconds. Currents at the input are drawn out of
the detector node, as the bench's charge source draws them.
"""

from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import least_squares, nnls

from . import pulse
from .errors import MeasurementError

Q_E = 1.602176634e-19


@dataclass(frozen=True)
class Detector:
    """The bench detector: Cdet at its node, then R and L in series to the CSA input."""
    cdet: float = 270e-12
    r: float = 2.0
    l: float = 5e-9


@dataclass(frozen=True)
class Csa:
    a0: float
    tau1: float
    tau2: float
    cin: float
    cf: float
    rf: float


@dataclass(frozen=True)
class Cr:
    """CR stage with its pole-zero copies, and the gain stage behind it."""
    k_cr: float
    tau_z: float
    tau_p: float
    tau_g: float


@dataclass(frozen=True)
class SecondOrder:
    """A Sallen-Key stage: k / (1 + s tau / q + s^2 tau^2)."""
    k: float
    tau: float
    q: float


@dataclass(frozen=True)
class FirstOrder:
    k: float
    tau: float


@dataclass(frozen=True)
class Noise:
    en_white: float     # V^2/Hz at the CSA's input
    en_flicker: float   # V^2 at 1 Hz
    ileak: float        # A, shot noise 2 q I at the input
    in_white: float     # A^2/Hz at the input, besides the leakage
    icr_white: float    # V^2/Hz forcing the CR node
    eg_white: float     # V^2/Hz at the gain stage's input


@dataclass(frozen=True)
class Channel:
    csa: Csa
    cr: Cr
    sk1: SecondOrder
    sk2: SecondOrder
    pole5: FirstOrder
    buf: FirstOrder
    vin0: float
    vout0: float
    noise: Noise = None

    def instance_parameters(self) -> dict:
        """The model's parameters by their names in model/ledrion.va."""
        p = {f.name: getattr(self.csa, f.name) for f in fields(Csa)}
        p.update({f.name: getattr(self.cr, f.name) for f in fields(Cr)})
        for name, stage in (("sk1", self.sk1), ("sk2", self.sk2)):
            p.update({f"k_{name}": stage.k, f"tau_{name}": stage.tau, f"q_{name}": stage.q})
        p.update(k_5=self.pole5.k, tau_5=self.pole5.tau, k_buf=self.buf.k, tau_buf=self.buf.tau,
                 vin0=self.vin0, vout0=self.vout0)
        if self.noise is not None:
            p.update({f.name: getattr(self.noise, f.name) for f in fields(Noise)})
        return p


# --- the model's equations ---------------------------------------------------------------------

def _s(freq):
    return 2j * np.pi * np.asarray(freq, dtype=float)


def open_loop(freq, csa: Csa):
    """A(s): the CSA output is -A times the input error."""
    s = _s(freq)
    return csa.a0 / ((1 + s * csa.tau1) * (1 + s * csa.tau2))


def csa_responses(freq, csa: Csa, det: Detector):
    """CSA output per unit of each input: (source current drawn from det, current noise into the
    input, series voltage noise)."""
    s = _s(freq)
    a = open_loop(freq, csa)
    yf = 1 / csa.rf + s * csa.cf
    ys = 1 / (det.r + s * det.l)
    # nodal equations of det and in, with the CSA output c = -A (v_in + n_s)
    y11 = s * det.cdet + ys
    y22 = s * csa.cin + (1 + a) * yf + ys
    det_ = y11 * y22 - ys * ys
    # v_in per unit input: current drawn from det (-1 into det), current into in, series noise
    vin_i = -ys / det_
    vin_n = y11 / det_
    vin_s = -a * yf * y11 / det_
    return -a * vin_i, -a * vin_n, -a * (vin_s + 1)


def cr_response(freq, cr: Cr):
    s = _s(freq)
    return cr.k_cr * (1 + s * cr.tau_z) / ((1 + s * cr.tau_p) * (1 + s * cr.tau_g))


def second_order(freq, stage: SecondOrder):
    s = _s(freq)
    return stage.k / (1 + s * stage.tau / stage.q + (s * stage.tau) ** 2)


def first_order(freq, stage: FirstOrder):
    return stage.k / (1 + _s(freq) * stage.tau)


def after_gain_stage(freq, ch: Channel):
    """From the gain stage's output to the channel output."""
    return (second_order(freq, ch.sk1) * second_order(freq, ch.sk2)
            * first_order(freq, ch.pole5) * first_order(freq, ch.buf))


def transimpedance(freq, ch: Channel, det: Detector):
    """Channel output per unit of source current drawn from the detector node, ohm."""
    return csa_responses(freq, ch.csa, det)[0] * cr_response(freq, ch.cr) * after_gain_stage(freq, ch)


def noise_columns(freq, ch: Channel, det: Detector) -> dict:
    """Output noise power per unit of each source's density, keyed by the Noise field."""
    freq = np.asarray(freq, dtype=float)
    _, h_par, h_ser = csa_responses(freq, ch.csa, det)
    post = cr_response(freq, ch.cr) * after_gain_stage(freq, ch)
    s = _s(freq)
    gain_on = after_gain_stage(freq, ch) / (1 + s * ch.cr.tau_g)
    return dict(en_white=np.abs(h_ser * post) ** 2,
                en_flicker=np.abs(h_ser * post) ** 2 / freq,
                in_white=np.abs(h_par * post) ** 2,
                icr_white=np.abs(gain_on / (1 + s * ch.cr.tau_p)) ** 2,
                eg_white=np.abs(gain_on) ** 2)


def output_noise(freq, ch: Channel, det: Detector):
    """Output noise density of the model, V^2/Hz."""
    cols = noise_columns(freq, ch, det)
    n = ch.noise
    return (cols["en_white"] * n.en_white + cols["en_flicker"] * n.en_flicker
            + cols["in_white"] * (n.in_white + 2 * Q_E * n.ileak)
            + cols["icr_white"] * n.icr_white + cols["eg_white"] * n.eg_white)


def peak_error_pct(model_peak: float, transistor_peak: float) -> float:
    """The magnitude of the model's peak error against the transistors, in per cent."""
    if not np.isfinite(model_peak) or not np.isfinite(transistor_peak) or transistor_peak == 0:
        raise MeasurementError(f"no peak error from {model_peak} V against {transistor_peak} V")
    return abs(model_peak / transistor_peak - 1) * 100


# --- fits ----------------------------------------------------------------------------------------

def _check(freq, *responses):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 8:
        raise MeasurementError("a block fit needs at least 8 frequencies")
    if np.any(~np.isfinite(freq)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive, finite and rising")
    out = []
    for r in responses:
        r = np.asarray(r, dtype=complex)
        if r.shape != freq.shape:
            raise MeasurementError(f"a response has {r.size} points for {freq.size} frequencies")
        if np.any(~np.isfinite(r)) or np.any(r == 0):
            raise MeasurementError("a response holds zero, NaN or infinite points")
        out.append(r)
    return freq, out


def _weights(freq, weight):
    if weight is None:
        return np.ones(len(freq))
    weight = np.asarray(weight, dtype=float)
    if weight.shape != np.shape(freq) or np.any(~np.isfinite(weight)) or np.any(weight < 0) or not weight.any():
        raise MeasurementError("weights must be finite, not negative and not all zero")
    return weight


def _log_error(model, measured, weight):
    """Weighted difference of the complex logarithms: gain in nepers and phase in radians."""
    d = np.log(model / measured)
    return np.concatenate([weight * d.real, weight * np.angle(np.exp(1j * d.imag))])


# bounds of every fitted parameter, wide of any channel that works: time constants 1 ps to 10 ms
BOUNDS = dict(gain=(1e-6, 1e7), tau=(1e-12, 1e-2), q=(0.05, 20), cap=(1e-16, 1e-8), ohm=(1.0, 1e12))


def _best(residual, starts, kinds):
    """The best of least-squares fits from several starts, over the logarithms of the parameters."""
    lower = np.log([BOUNDS[k][0] for k in kinds])
    upper = np.log([BOUNDS[k][1] for k in kinds])
    best = None
    for x0 in starts:
        x0 = np.clip(np.log(x0), lower + 1e-9, upper - 1e-9)
        result = least_squares(residual, x0, bounds=(lower, upper), method="trf", max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    return best


def _phase_crossing(freq, h, degrees):
    """First frequency where the phase of h, unwrapped from its low end, passes -degrees."""
    phase = np.degrees(np.unwrap(np.angle(h / h[0])))
    below = np.flatnonzero(phase <= -degrees)
    if below.size == 0:
        raise MeasurementError(f"the response never lags by {degrees} degrees in the swept band")
    return freq[below[0]]


def _fit_signed(freq, h, weight, response, starts, kinds):
    """Fit response(gain, *time constants ...) to h, the gain's sign taken from h at its lowest
    frequency and every parameter's magnitude fitted in log. starts(k, freq, h) gives the starting
    points from the measured DC gain k. Returns the signed gain and the other parameters."""
    freq, (h,) = _check(freq, h)
    w = _weights(freq, weight)
    k = h[0].real
    sign = np.sign(k)

    def residual(x):
        return _log_error(response(freq, sign * np.exp(x[0]), *np.exp(x[1:])), h, w)

    best = _best(residual, starts(abs(k), freq, h), kinds)
    return sign * np.exp(best.x[0]), *np.exp(best.x[1:])


def fit_first_order(freq, h, weight=None) -> FirstOrder:
    def starts(k, freq, h):
        tau0 = 1 / (2 * np.pi * _phase_crossing(freq, h, 45))
        return [(k, tau0 * m) for m in (0.5, 1, 2)]

    return FirstOrder(*_fit_signed(freq, h, weight, lambda f, *p: first_order(f, FirstOrder(*p)),
                                   starts, ("gain", "tau")))


def fit_second_order(freq, h, weight=None) -> SecondOrder:
    def starts(k, freq, h):
        tau0 = 1 / (2 * np.pi * _phase_crossing(freq, h, 90))
        return [(k, tau0 * m, q) for m in (0.7, 1, 1.4) for q in (0.35, 0.5, 0.8)]

    return SecondOrder(*_fit_signed(freq, h, weight, lambda f, *p: second_order(f, SecondOrder(*p)),
                                    starts, ("gain", "tau", "q")))


def fit_cr(freq, h, tau_z_guess, weight=None) -> Cr:
    """CR stage and gain stage: k (1 + s tau_z) / ((1 + s tau_p)(1 + s tau_g)), with tau_p the
    slower pole."""
    def starts(k, freq, h):
        high = np.max(np.abs(h))
        points = []
        for tz in (tau_z_guess * 0.5, tau_z_guess, tau_z_guess * 2):
            tp = tz * k / high
            points += [(k, tz, tp, tg) for tg in (tp / 10, tp / 3, tp)]
        return points

    k_cr, tau_z, tau_a, tau_b = _fit_signed(freq, h, weight, lambda f, *p: cr_response(f, Cr(*p)),
                                            starts, ("gain", "tau", "tau", "tau"))
    # the two poles are interchangeable in the response: the gain stage is the faster one
    return Cr(k_cr, tau_z, max(tau_a, tau_b), min(tau_a, tau_b))


def fit_csa(freq, responses: dict, det: Detector, weight=None) -> Csa:
    """The CSA's six parameters from its output per unit of source current at two or more
    detector capacitances (responses: cdet in F -> complex ohms)."""
    if len(responses) < 2:
        raise MeasurementError("the CSA fit needs responses at two detector capacitances at least")
    cdets = sorted(responses)
    freq, data = _check(freq, *(responses[c] for c in cdets))
    w = _weights(freq, weight)
    dets = [Detector(c, det.r, det.l) for c in cdets]

    def residual(x):
        csa = Csa(*np.exp(x))
        return np.concatenate([_log_error(csa_responses(freq, csa, d)[0], h, w) for d, h in zip(dets, data)])

    # low end: Rf; below the rise: Cf; the rise at the largest capacitance sets the loop's crossover
    h = data[-1]
    rf = abs(h[0])
    y = 1 / h
    mid = np.flatnonzero(np.degrees(np.angle(h)) < -30)
    if mid.size == 0:
        raise MeasurementError("the CSA response never turns into an integrator in the swept band")
    cf = y[mid[0]].imag / (2 * np.pi * freq[mid[0]])
    if not cf > 0:
        raise MeasurementError("the CSA response has no capacitive feedback")
    integrator = h * (1 / rf + _s(freq) * cf)
    f_rise = _phase_crossing(freq, integrator, 45)
    starts = []
    for a0 in (1e3, 1e4):
        for cin in (10e-12, 50e-12):
            beta = cf / (cdets[-1] + cin + cf)
            tau1 = a0 * beta / (2 * np.pi * f_rise)
            starts += [(a0, tau1, tau2, cin, cf, rf) for tau2 in (1e-9, 5e-9)]
    best = _best(residual, starts, ("gain", "tau", "tau", "cap", "cap", "ohm"))
    return Csa(*np.exp(best.x))


def fit_noise(freq, spectra: dict, ch: Channel, det: Detector, ileak: float, weights=None) -> Noise:
    """The noise densities whose sum through the fitted channel best matches the measured output
    noise densities (spectra: detector capacitance in F -> V^2/Hz at freq), each not negative.
    Spectra at two capacitances or more tell the series noise, which grows with the capacitance
    at the input, from the sources that do not. The leakage's 2 q I is known, not fitted."""
    if not spectra:
        raise MeasurementError("the noise fit needs at least one output noise spectrum")
    names = ["en_white", "en_flicker", "in_white", "icr_white", "eg_white"]
    rows, targets = [], []
    for cdet, density in sorted(spectra.items()):
        freq_c, _ = _check(freq, np.asarray(density, dtype=float) + 0j)
        density = np.asarray(density, dtype=float)
        if np.any(density <= 0):
            raise MeasurementError("the output noise density must be positive")
        w = _weights(freq_c, None if weights is None else weights[cdet])
        cols = noise_columns(freq_c, ch, Detector(cdet, det.r, det.l))
        known = cols["in_white"] * 2 * Q_E * ileak
        rows.append(np.column_stack([w * cols[n] / density for n in names]))
        targets.append(w * (1 - known / density))
    a, b = np.vstack(rows), np.concatenate(targets)
    scale = np.max(np.abs(a), axis=0)
    if np.any(scale == 0):
        raise MeasurementError("a noise source does not reach the output")
    x, _ = nnls(a / scale, b)
    x = x / scale
    return Noise(en_white=x[0], en_flicker=x[1], ileak=ileak, in_white=x[2], icr_white=x[3], eg_white=x[4])


# --- DC transimpedance and tail --------------------------------------------------------------------

def step_transimpedance(idle: float, stepped: float, step: float) -> float:
    """The output's settled change per unit of a step of current drawn from the detector, ohm.

    Current drawn from the detector lifts the output as a charge does, so a fall is a swapped
    sign and no change a dead channel: both are errors."""
    values = [float(x) for x in (idle, stepped, step)]
    if not all(np.isfinite(values)):
        raise MeasurementError(f"no DC transimpedance from {idle} V, {stepped} V and a step of {step} A")
    if values[2] == 0:
        raise MeasurementError("the current step is zero")
    ohms = (values[1] - values[0]) / values[2]
    if not ohms > 0:
        raise MeasurementError(f"the output moved {(values[1] - values[0]) * 1e3:.4g} mV for {step * 1e9:.4g} nA "
                               "drawn from the detector: it must rise")
    return ohms


def dc_transimpedance(ch: Channel) -> float:
    """The model's output per unit of steady current drawn from the detector, ohm."""
    c = ch.csa
    return (c.a0 / (1 + c.a0) * c.rf * ch.cr.k_cr * ch.sk1.k * ch.sk2.k * ch.pole5.k * ch.buf.k)


# the bench's charge: a trapezoid of 2 ns edges and 18 ns of area
CHARGE_EDGE = 2e-9
CHARGE_AREA_TIME = 18e-9
# record of the model's pulse: 0.5 ns steps over 65 us, which the slowest pole leaves long before
# the record wraps round
PULSE_STEP = 0.5e-9
PULSE_POINTS = 2 ** 17
PULSE_ONSET = 1e-6


def _charge_through(response, charge: float):
    """The output (less its idle level) for the bench's charge drawn from the detector at
    PULSE_ONSET, through the transimpedance that response(freq) gives: time (s), volts."""
    t = np.arange(PULSE_POINTS) * PULSE_STEP
    level = charge / CHARGE_AREA_TIME
    rise = np.clip((t - PULSE_ONSET) / CHARGE_EDGE, 0, 1)
    fall = np.clip((t - PULSE_ONSET - CHARGE_AREA_TIME) / CHARGE_EDGE, 0, 1)
    freq = np.fft.rfftfreq(PULSE_POINTS, PULSE_STEP)
    return t, np.fft.irfft(np.fft.rfft(level * (rise - fall)) * response(freq), PULSE_POINTS)


def _tail_of(t, v, after):
    p = pulse.find_peak(t, v, PULSE_ONSET)
    return (pulse.value_at(t, v, p.t_peak + after) - p.idle) / p.amplitude


def pulse_response(ch: Channel, det: Detector, charge: float):
    """The model's output (less its idle level) for the bench's charge at PULSE_ONSET."""
    return _charge_through(lambda freq: transimpedance(freq, ch, det), charge)


def pulse_tail(ch: Channel, det: Detector, after: float, charge=100e-15) -> float:
    """The model's output after the peak, in parts of the peak."""
    return _tail_of(*pulse_response(ch, det, charge), after)


def small_signal_tail(freq, h, after: float) -> float:
    """The tail of the pulse that a measured transimpedance h (ohm, at rising frequencies freq)
    makes, held at its lowest frequency's value below it and cut off above its highest: what a
    linear channel of that response would leave after the peak."""
    freq, (h,) = _check(freq, h)
    log_f = np.log(freq)
    magnitude = np.log(np.abs(h))
    phase = np.unwrap(np.angle(h))

    def response(grid):
        at = np.log(np.clip(grid, freq[0], None))
        inside = np.exp(np.interp(at, log_f, magnitude) + 1j * np.interp(at, log_f, phase))
        return np.where(grid <= freq[-1], inside, 0)

    return _tail_of(*_charge_through(response, 100e-15), after)


def match_dc_and_tail(ch: Channel, det: Detector, h0: float, tail: float, after: float) -> Channel:
    """The channel with its DC transimpedance h0 (ohm) and its tail (parts of the peak, after
    seconds after the peak) moved onto the transistors'.

    The block fits weigh the band that makes the peak, where Rf and the pole-zero zero hardly
    show. Rf sets the DC level and, with Cf, the CSA's slow pole; the zero tau_z sets how much of
    that pole's decay is left after the CR stage. Both move here, Rf alone and tau_z with k_cr so
    that the CR stage keeps its gain above the zero, so the band of the peak stays as fitted."""
    h0 = _positive(h0, "the transistors' DC transimpedance")
    tail = float(tail)
    if not np.isfinite(tail) or not -0.5 < tail < 0.5:
        raise MeasurementError(f"a tail of {tail} of the peak is not a shaped pulse's")

    def moved(x):
        rf, zero = np.exp(x)
        return Channel(Csa(ch.csa.a0, ch.csa.tau1, ch.csa.tau2, ch.csa.cin, ch.csa.cf, ch.csa.rf * rf),
                       Cr(ch.cr.k_cr / zero, ch.cr.tau_z * zero, ch.cr.tau_p, ch.cr.tau_g),
                       ch.sk1, ch.sk2, ch.pole5, ch.buf, ch.vin0, ch.vout0, ch.noise)

    # 1 % of H(0) weighs as 0.1 % of the peak in the tail. With H(0) and the band held, the tail
    # moves only with the slow pole's speed, so near-equal solutions lie along a valley; a light
    # weight on the moves picks the smallest
    def residual(x):
        m = moved(x)
        return [np.log(dc_transimpedance(m) / h0) / 0.01, (pulse_tail(m, det, after) - tail) / 0.001, *(0.1 * x)]

    limit = np.log(1.5)
    result = least_squares(residual, [0.0, 0.0], bounds=([-limit] * 2, [limit] * 2), method="trf",
                           x_scale=[0.01, 0.01], max_nfev=200)
    return moved(result.x)


def _positive(value, name) -> float:
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} is {value}, not a positive figure")
    return value

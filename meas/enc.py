"""Integrated output noise, ENC and the devices that dominate it."""

import math

import numpy as np

from . import checks
from .errors import MeasurementError

ELECTRON_CHARGE = 1.602176634e-19
SWEEP_SLACK = 1e-6


def integrated_noise(freq, density_v_rthz, f_lo=1e3, f_hi=1e9) -> float:
    """RMS voltage of a noise density over [f_lo, f_hi], power-law between sweep points."""
    freq, density = checks.pair(freq, density_v_rthz, "frequency", "noise density")
    checks.increasing(freq, "frequency")
    if freq[0] <= 0:
        raise MeasurementError("frequencies must be positive")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    if not 0 < f_lo < f_hi:
        raise MeasurementError(f"bad band [{f_lo:g}, {f_hi:g}] Hz")
    if freq[0] > f_lo * (1 + SWEEP_SLACK) or freq[-1] < f_hi * (1 - SWEEP_SLACK):
        raise MeasurementError(
            f"sweep [{freq[0]:g}, {freq[-1]:g}] Hz does not cover the band [{f_lo:g}, {f_hi:g}] Hz"
        )

    # band edges, sweep points inside
    f_lo, f_hi = max(f_lo, freq[0]), min(f_hi, freq[-1])
    power = density**2
    inside = (freq > f_lo) & (freq < f_hi)
    points = np.concatenate(([f_lo], freq[inside], [f_hi]))
    levels = np.concatenate(([_power_at(f_lo, freq, power)], power[inside], [_power_at(f_hi, freq, power)]))
    return math.sqrt(float(np.sum(_areas(points, levels))))


def enc_electrons(freq, density_v_rthz, peak_v, charge_c, f_lo=1e3, f_hi=1e9) -> float:
    noise = integrated_noise(freq, density_v_rthz, f_lo, f_hi)
    peak = abs(checks.finite(peak_v, "peak"))
    charge = abs(checks.finite(charge_c, "test charge"))
    if peak == 0 or charge == 0:
        raise MeasurementError("peak and test charge must be non-zero")
    return noise / (peak / (charge / ELECTRON_CHARGE))


def top_contributors(totals: dict[str, float], n=8) -> list[tuple[str, float, float]]:
    """Largest noise powers as (name, V^2, share); negative or NaN entries follow, all of them.

    A negative entry has a negative share and a NaN entry a NaN share.
    """
    if not totals:
        raise MeasurementError("no noise contributors")
    if n < 1:
        raise MeasurementError(f"n must be at least 1, not {n}")
    values = {name: float(power) for name, power in totals.items()}
    total = math.fsum(power for power in values.values() if math.isfinite(power))
    if not total > 0:
        raise MeasurementError(f"total noise power {total:g} V^2 is not positive")

    valid = sorted((item for item in values.items() if item[1] >= 0 and math.isfinite(item[1])), key=_largest_first)
    suspect = sorted((item for item in values.items() if not (item[1] >= 0 and math.isfinite(item[1]))), key=_suspect_order)
    return [(name, power, power / total) for name, power in valid[:n] + suspect]


def _largest_first(item):
    return -item[1], item[0]


def _suspect_order(item):
    return math.isnan(item[1]), item[1], item[0]


def _power_at(f, freq, power):
    right = min(int(np.searchsorted(freq, f)), freq.size - 1)
    left = max(right - 1, 0)
    if left == right or f == freq[right]:
        return float(power[right])
    if power[left] > 0 and power[right] > 0:
        slope = math.log(power[right] / power[left]) / math.log(freq[right] / freq[left])
        return float(power[left] * (f / freq[left]) ** slope)
    share = (f - freq[left]) / (freq[right] - freq[left])
    return float(power[left] + share * (power[right] - power[left]))


def _areas(points, levels):
    """Exact area of each segment under a power law, trapezoid where the power is zero."""
    lower, upper = points[:-1], points[1:]
    first, second = levels[:-1], levels[1:]
    areas = 0.5 * (first + second) * (upper - lower)
    positive = (first > 0) & (second > 0)
    span = np.log(upper[positive] / lower[positive])
    exponent = np.log(second[positive] / first[positive]) / span + 1
    areas[positive] = first[positive] * lower[positive] * span * _expm1_ratio(exponent * span)
    return areas


def _expm1_ratio(x):
    ratio = np.ones_like(x)
    large = np.abs(x) > 1e-12
    ratio[large] = np.expm1(x[large]) / x[large]
    return ratio


def device_spectra_sum(spectra: dict) -> tuple[np.ndarray, list[str]]:
    """Output noise density summed over devices, leaving out those whose density is NaN.

    spectra maps ngspice's per-device output densities (V/rtHz, names starting with 'onoise')
    to arrays. A device's own entries (thermal, flicker, ...) extend its name and are not
    counted twice. The kit's model gives NaN thermal noise for a fully-on g5v0d10v5 switch;
    such devices are returned by name so that the caller can report them.
    """
    names = [name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"]
    devices = [name for name in names
               if not any(name != other and name.startswith(other + sep) for other in names for sep in "._")]
    if not devices:
        raise MeasurementError("no per-device noise densities")
    power = None
    left_out = []
    for name in devices:
        density = np.asarray(spectra[name], dtype=float)
        if not np.all(np.isfinite(density)):
            left_out.append(name)
            continue
        if np.any(density < 0):
            raise MeasurementError(f"{name}: negative noise density")
        power = density**2 if power is None else power + density**2
    if power is None:
        raise MeasurementError("every device's noise density is NaN")
    return np.sqrt(power), left_out


def share_of(totals: dict[str, float], stages) -> float:
    """Share of the finite, non-negative noise power whose device sits in one of the given instances.

    A device is in instance X when its name holds '.X.' (ngspice's flattened paths, such as
    r.xdut.xloops.xpz.xrd.rbody for xpz).
    """
    stages = tuple(stages)
    if not stages:
        raise MeasurementError("no instances to count")
    valid = {name: float(power) for name, power in totals.items() if math.isfinite(power) and power >= 0}
    total = math.fsum(valid.values())
    if not total > 0:
        raise MeasurementError(f"total noise power {total:g} V^2 is not positive")
    inside = math.fsum(power for name, power in valid.items() if any(f".{stage}." in f".{name}." for stage in stages))
    return inside / total

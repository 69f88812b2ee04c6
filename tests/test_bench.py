import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.bench import charge_timing, shot

ORDER = 5
TAU = 40e-9
START = 0.5e-6
STEP = 0.25e-9


def trapezoid(t, start, edge, area_time, charge):
    """The fixture's charge: linear edges of edge, and area_time of full current between their middles."""
    level = charge / area_time
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - area_time) / edge, 0, 1)
    return level * (rise - fall)


def shaped(t, current):
    """A charge integrated and shaped by CR-RC^5 of time constant TAU: the answer to a charge
    impulse is the shaper's step response, x^5 exp(-x) / 5!."""
    x = np.arange(0, 30 * TAU, STEP) / TAU
    impulse = x ** ORDER * np.exp(-x) / math.factorial(ORDER)
    return np.convolve(current, impulse)[:t.size] * STEP / 1e-12


def write(path, t, columns):
    np.savetxt(path, np.column_stack([t, *columns]), fmt="%.9e")


@pytest.mark.parametrize("edge, area_time", [(2e-9, 18e-9), (0.25e-9, 0.5e-9), (1e-9, 5e-9)])
def test_peaking_time_counts_from_the_centroid(tmp_path, edge, area_time):
    t = np.arange(0, 3e-6, STEP)
    current = trapezoid(t, START, edge, area_time, 100e-15)
    out = 1.3 + shaped(t, current)
    write(tmp_path / "sig.txt", t, [out, np.full_like(t, 1.3), current])
    write(tmp_path / "ref.txt", t, [np.full_like(t, 1.3), np.full_like(t, 1.3)])
    found = shot(tmp_path / "sig.txt", tmp_path / "ref.txt")
    assert found.charge == pytest.approx(100e-15, rel=1e-3)
    assert found.centroid == pytest.approx(START + (edge + area_time) / 2, abs=STEP / 10)
    # the impulse response of CR-RC^n peaks at n tau; a short charge moves it by a fraction of its
    # width, under 0.2 % here, while the start of the charge is half its width early
    assert found.pulse.peaking_time == pytest.approx(ORDER * TAU, rel=2e-3)
    assert found.pulse.t_peak - found.onset == pytest.approx(ORDER * TAU + (edge + area_time) / 2, rel=2e-3)


def test_centroid_of_a_late_charge_moves_with_it():
    t = np.arange(0, 2e-6, STEP)
    early = charge_timing(t, trapezoid(t, 0.5e-6, 2e-9, 18e-9, 1e-13))
    late = charge_timing(t, trapezoid(t, 0.7e-6, 2e-9, 18e-9, 1e-13))
    assert late[1] - early[1] == pytest.approx(0.2e-6, abs=STEP / 10)
    assert early[1] - early[0] == pytest.approx(10e-9, abs=STEP)


def test_no_charge_raises():
    t = np.arange(0, 1e-6, STEP)
    with pytest.raises(MeasurementError, match="no charge"):
        charge_timing(t, np.zeros_like(t))


def test_charge_that_nets_to_zero_raises():
    t = np.arange(0, 1e-6, STEP)
    doublet = trapezoid(t, 0.2e-6, 2e-9, 18e-9, 1e-13) - trapezoid(t, 0.4e-6, 2e-9, 18e-9, 1e-13)
    with pytest.raises(MeasurementError, match="no net charge"):
        charge_timing(t, doublet)

import numpy as np
import pytest

from meas import MeasurementError
from meas.residual import residual_pct

from conftest import crrc_pulse, uneven_time

TAU = 160e-9
T0 = 1e-6
DELAY = 3e-6


def with_tail(t, amplitude, tail, idle=1.3):
    """CR-RC^4 pulse plus a level that settles, well after the peak, at tail * amplitude."""
    settle = np.clip((t - T0 - 1.5e-6) / 1e-6, 0, 1)
    return crrc_pulse(t, T0, amplitude, idle=idle) + tail * amplitude * settle**2 * (3 - 2 * settle)


def expected(t_query, tail):
    return abs(crrc_pulse(np.array([t_query]), T0, 1.0)[0] + tail) * 100


@pytest.mark.parametrize("amplitude, polarity", [(0.2, +1), (-0.2, -1)])
def test_positive_and_negative_tails_give_same_figure(amplitude, polarity):
    t = uneven_time(8e-6)
    above = residual_pct(t, with_tail(t, amplitude, +0.02), T0, DELAY, polarity)
    below = residual_pct(t, with_tail(t, amplitude, -0.02), T0, DELAY, polarity)
    assert above > 0 and below > 0
    assert above == pytest.approx(expected(T0 + 4 * TAU + DELAY, +0.02), rel=1e-3)
    assert below == pytest.approx(expected(T0 + 4 * TAU + DELAY, -0.02), rel=1e-3)
    assert above == pytest.approx(2.0, abs=0.01)
    assert below == pytest.approx(2.0, abs=0.01)


def test_delay_is_counted_from_the_peak():
    t = uneven_time(8e-6)
    v = crrc_pulse(t, T0, 0.2, idle=1.3)
    delay = 1e-6
    assert residual_pct(t, v, T0, delay) == pytest.approx(expected(T0 + 4 * TAU + delay, 0), rel=1e-3)
    assert residual_pct(t, v, T0, delay) == pytest.approx(8.32, abs=0.02)


def test_record_too_short_for_delay_raises():
    t = uneven_time(4e-6)
    with pytest.raises(MeasurementError, match="delay"):
        residual_pct(t, crrc_pulse(t, T0, 0.2), T0, DELAY)

"""Recovery from overload against a run without charge."""

import numpy as np
import pytest

from meas import overload
from meas.errors import MeasurementError

T = np.linspace(0, 15e-6, 15001)
ONSET = 0.5e-6


def decay(level, tau, start=ONSET + 1e-6):
    """A clipped output held at level until start, then decaying with tau."""
    return np.where(T < ONSET, 0.0, np.where(T < start, level, level * np.exp(-(T - start) / tau)))


def test_recovery_time_of_an_exponential():
    # 0.45 V decaying with 0.5 us falls to 1 mV after 0.5 us x ln 450 beyond the clipped 1 us
    got = overload.recovery_time(T, decay(0.45, 0.5e-6), ONSET, 1e-3)
    assert got == pytest.approx(1e-6 + 0.5e-6 * np.log(450), rel=1e-3)


def test_an_undershoot_counts_as_well_as_an_overshoot():
    wave = decay(0.45, 0.5e-6) - decay(0.02, 1e-6, start=ONSET + 3e-6)
    both = overload.recovery_time(T, wave, ONSET, 1e-3)
    assert both == pytest.approx(3e-6 + 1e-6 * np.log(20), rel=1e-2)
    assert both > overload.recovery_time(T, decay(0.45, 0.5e-6), ONSET, 1e-3)
    assert overload.recovery_time(T, -wave, ONSET, 1e-3) == pytest.approx(both)


def test_recovered_channel_has_every_net_back():
    nets = {"out": 1.36 + decay(0.45, 0.5e-6), "csa": 1.42 + decay(1.5, 0.7e-6)}
    quiet = {"out": np.full(T.size, 1.36), "csa": np.full(T.size, 1.42)}
    got = overload.recovery(T, nets, quiet, ONSET, 1e-3)
    assert got.excursion == pytest.approx(0.45)
    assert got.end["csa"] < 1e-3 and got.end["out"] < 1e-3


def test_a_stuck_net_fails_though_the_output_recovers():
    nets = {"out": 1.36 + decay(0.45, 0.5e-6), "csa": 1.42 + np.where(T < ONSET, 0.0, 0.3)}
    quiet = {"out": np.full(T.size, 1.36), "csa": np.full(T.size, 1.42)}
    with pytest.raises(MeasurementError, match="stuck"):
        overload.recovery(T, nets, quiet, ONSET, 1e-3)


def test_an_output_that_stays_away_fails():
    with pytest.raises(MeasurementError, match="did not recover"):
        overload.recovery_time(T, decay(0.45, 50e-6), ONSET, 1e-3)
    # back within the band only in the last moments: not settled for the last stretch
    late = decay(0.45, 0.5e-6, start=12e-6)
    with pytest.raises(MeasurementError):
        overload.recovery(T, {"out": late}, {"out": np.zeros(T.size)}, ONSET, 1e-3)


@pytest.mark.parametrize("broken", ["nan", "short", "no_charge", "missing_net"])
def test_garbled_runs_fail(broken):
    nets, quiet = {"out": decay(0.45, 0.5e-6)}, {"out": np.zeros(T.size)}
    if broken == "nan":
        nets["out"][500] = np.nan
    elif broken == "short":
        quiet["out"] = quiet["out"][:-1]
    elif broken == "no_charge":
        nets["out"] = np.zeros(T.size)
    else:
        quiet["csa"] = np.zeros(T.size)
    with pytest.raises(MeasurementError):
        overload.recovery(T, nets, quiet, ONSET, 1e-3)

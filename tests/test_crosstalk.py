import numpy as np
import pytest

from meas import MeasurementError
from meas.crosstalk import crosstalk, from_runs, waveforms

from conftest import crrc_pulse, uneven_time

T0 = 1e-6


def bumps(t, first, second):
    """A bump at 1.4 us and another of the given heights at 2.5 us."""
    return first * np.exp(-((t - 1.4e-6) / 0.1e-6) ** 2) + second * np.exp(-((t - 2.5e-6) / 0.2e-6) ** 2)


@pytest.mark.parametrize("first, second, largest", [
    (0.2e-3, -0.45e-3, 0.45e-3),
    (-0.45e-3, 0.2e-3, 0.45e-3),
    (0.45e-3, -0.2e-3, 0.45e-3),
    (-0.2e-3, 0.45e-3, 0.45e-3),
])
def test_largest_excursion_of_either_sign(first, second, largest):
    t = uneven_time(6e-6, 1e-9, 4e-9)
    found = crosstalk(t, crrc_pulse(t, T0, 0.3), bumps(t, first, second), T0)
    assert found.peak == pytest.approx(0.3, rel=1e-3)
    assert found.excursion == pytest.approx(largest, rel=2e-3)
    assert found.percent == pytest.approx(100 * largest / 0.3, rel=3e-3)


def test_excursion_before_the_charge_is_left_out():
    t = uneven_time(6e-6, 1e-9, 4e-9)
    neighbour = bumps(t, 0.1e-3, 0.0) + 5e-3 * np.exp(-((t - 0.5e-6) / 0.05e-6) ** 2)
    found = crosstalk(t, crrc_pulse(t, T0, 0.3), neighbour, T0)
    assert found.excursion == pytest.approx(0.1e-3, rel=2e-3)


def test_negative_hit_pulse_is_refused():
    t = uneven_time(6e-6, 1e-9, 4e-9)
    with pytest.raises(MeasurementError, match="below the floor"):
        crosstalk(t, crrc_pulse(t, T0, -0.3), bumps(t, 0.1e-3, 0.0), T0)


def test_unequal_lengths_are_refused():
    t = uneven_time(6e-6, 1e-9, 4e-9)
    with pytest.raises(MeasurementError, match="points"):
        crosstalk(t, crrc_pulse(t, T0, 0.3), bumps(t, 0.1e-3, 0.0)[:-1], T0)


# two bench tables: 0.3 V at the hit channel and 0.45 mV at the neighbour, over one clock kick-back

def test_from_runs_subtracts_the_quiet_run(cases):
    found = from_runs(cases / "xtalk_sig.txt", cases / "xtalk_quiet.txt")
    assert found.peak == pytest.approx(0.3, rel=1e-3)
    assert found.excursion == pytest.approx(0.45e-3, rel=1e-3)
    assert found.t_excursion == pytest.approx(2.5e-6, abs=1e-9)
    assert found.percent == pytest.approx(0.15, rel=2e-3)


@pytest.mark.parametrize("signal, quiet, message", [
    ("xtalk_sig.txt", "no_such_quiet.txt", "no such file"),
    ("xtalk_garbled.txt", "xtalk_quiet.txt", "garbled"),
    ("xtalk_no_charge.txt", "xtalk_quiet.txt", "no charge"),
    ("xtalk_sig.txt", "xtalk_quiet_short.txt", "does not span"),
    ("xtalk_sig.txt", "xtalk_one_output.txt", "expected at least 3"),
    ("tran_empty.txt", "xtalk_quiet.txt", "columns|empty"),
    ("xtalk_sig.txt", "xtalk_quiet_hit_elsewhere.txt", "start 980 mV apart"),
    ("xtalk_sig.txt", "xtalk_quiet_neighbour_elsewhere.txt", "start 980 mV apart"),
])
def test_from_runs_refuses_bad_tables(cases, signal, quiet, message):
    with pytest.raises(MeasurementError, match=message):
        from_runs(cases / signal, cases / quiet)


def test_waveforms_are_both_outputs_less_the_quiet_run(cases):
    time, hit, neighbour, onset = waveforms(cases / "xtalk_sig.txt", cases / "xtalk_quiet.txt")
    assert time.size == hit.size == neighbour.size
    assert np.max(hit) == pytest.approx(0.3, rel=1e-3)
    assert np.max(np.abs(neighbour)) == pytest.approx(0.45e-3, rel=1e-3)
    assert np.abs(hit[time < onset]).max() < 1e-9
    assert 0 < onset < time[np.argmax(hit)]

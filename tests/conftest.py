import math
from pathlib import Path

import numpy as np
import pytest


@pytest.fixture
def cases():
    return Path(__file__).parent / "cases"


# analytic CR-RC^n shaper

def crrc_step(t, order, tau):
    """Response of a gain-one CR-RC^n shaper to a unit step at t = 0."""
    x = np.clip(np.asarray(t, dtype=float) / tau, 0, None)
    return x**order * np.exp(-x) / math.factorial(order)


def crrc_peak(order):
    return order**order * math.exp(-order) / math.factorial(order)


def crrc_pulse(t, t0, amplitude, order=4, tau=160e-9, idle=0.0):
    return idle + amplitude * crrc_step(np.asarray(t) - t0, order, tau) / crrc_peak(order)


def uneven_time(stop, smallest=2e-9, largest=20e-9, seed=11):
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(2 * stop / smallest))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def crrc_response(freq, order, tau):
    """Frequency response of the same gain-one CR-RC^n shaper."""
    s_tau = 2j * np.pi * np.asarray(freq, dtype=float) * tau
    return s_tau / (1 + s_tau) ** (order + 1)


def log_sweep(start, stop, per_decade):
    """Frequencies of an ngspice `dec` sweep."""
    count = int(round(per_decade * np.log10(stop / start))) + 1
    return start * 10 ** (np.arange(count) / per_decade)

import math

import numpy as np
import pytest

from meas import MeasurementError
from meas.trim import search_code


class Counted:
    """Peaking time per code, counting the simulations asked for."""

    def __init__(self, values):
        self.values = list(values)
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.values[code]


# trim law: capacitance 0.77 + 0.083 code, peaking time in proportion
LAW = [200e-9 * (0.77 + 0.083 * code) for code in range(8)]


def closest(values, target):
    return min(range(len(values)), key=lambda code: (abs(values[code] - target), code))


@pytest.mark.parametrize("code", [0, 3, 7])
def test_exact_hit(code):
    tp = Counted(LAW)
    found, value, evaluated = search_code(tp, LAW[code])
    assert (found, value) == (code, LAW[code])
    assert evaluated[code] == LAW[code]


@pytest.mark.parametrize("share, expected", [(0.3, 4), (0.7, 5)])
def test_between_codes_in_both_orders(share, expected):
    target = LAW[4] + share * (LAW[5] - LAW[4])
    assert search_code(Counted(LAW), target)[0] == expected


def test_tie_goes_to_lower_code():
    values = [100.0 * code + 500 for code in range(8)]
    assert search_code(Counted(values), 850.0)[0] == 3
    assert search_code(Counted([1.0, 2.0, 2.0, 2.0, 3.0, 4.0, 5.0, 6.0]), 2.0)[0] == 1


@pytest.mark.parametrize("target, expected", [(1e-9, 0), (1e-6, 7)])
def test_target_outside_range(target, expected):
    assert search_code(Counted(LAW), target)[0] == expected


def test_agrees_with_exhaustive_search_and_calls_each_code_once():
    values = [90e-9 * 1.21**code for code in range(8)]
    targets = np.concatenate((np.linspace(50e-9, 300e-9, 401), values, np.add(values[:-1], values[1:]) / 2))
    for target in targets:
        tp = Counted(values)
        code, value, evaluated = search_code(tp, target)
        assert code == closest(values, target)
        assert value == values[code]
        assert len(tp.calls) == len(set(tp.calls)) <= 5
        assert evaluated == {seen: values[seen] for seen in tp.calls}


def test_non_monotonic_values_do_not_crash():
    values = [1.0, 3.0, 2.0, 5.0, 4.0, 7.0, 6.0, 8.0]
    for target in np.linspace(0, 9, 37):
        tp = Counted(values)
        code, value, evaluated = search_code(tp, target)
        assert len(tp.calls) <= 8
        assert code == min(evaluated, key=lambda seen: (abs(evaluated[seen] - target), seen))


def test_other_code_sets():
    assert search_code(Counted([5.0, 6.0, 7.0, 8.0]), 6.4, codes=[3, 1, 0, 2])[0] == 1
    assert search_code(Counted([5.0, 6.0, 7.0]), 9.0, codes=range(3))[0] == 2


def test_failed_simulation_raises():
    with pytest.raises(MeasurementError, match="code"):
        search_code(Counted([math.nan] * 8), 1.0)

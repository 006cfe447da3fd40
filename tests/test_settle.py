import numpy as np
import pytest

from wanswitch.settle import settle_time


def test_settle_time_of_a_known_exponential():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 20001)
    values = 2.0 * (1 - np.exp(-t / tau))
    expected = tau * np.log(2.0 / 0.01)
    assert settle_time(t, values, 0.01, final=2.0) == pytest.approx(expected, abs=2e-9)


def test_settle_time_of_a_falling_exponential_with_its_own_final_value():
    t = np.linspace(0, 10e-6, 10001)
    values = 1.0 + 0.5 * np.exp(-t / 0.5e-6)
    assert settle_time(t, values, 0.005) == pytest.approx(0.5e-6 * np.log(0.5 / 0.005), rel=1e-2)


def test_a_late_excursion_moves_the_settle_time():
    t = np.linspace(0, 10, 101)
    values = np.ones_like(t)
    values[:10] = 0.0
    values[60] = 1.5
    assert settle_time(t, values, 0.1) == pytest.approx(6.1)


def test_never_settling_raises():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        settle_time(t, t, 0.01, final=0.0)


def test_empty_series_raises():
    with pytest.raises(ValueError):
        settle_time([], [], 0.1)

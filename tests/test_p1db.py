import numpy as np
import pytest

from wanswitch.p1db import compression_point, step_powers, steps


def rapp(pin_dbm, gain_db=-1.5, saturation_dbm=20.0, smoothness=2.0):
    """Output power of a Rapp limiter, a compression curve with a closed-form answer."""
    pin = 10 ** (np.asarray(pin_dbm) / 10)
    linear = pin * 10 ** (gain_db / 10)
    saturation = 10 ** (saturation_dbm / 10)
    amplitude = np.sqrt(linear) / (1 + (linear / saturation) ** smoothness) ** (1 / (2 * smoothness))
    return 10 * np.log10(amplitude ** 2)


def rapp_p1db(gain_db=-1.5, saturation_dbm=20.0, smoothness=2.0):
    # output amplitude falls 1 dB below linear where (1 + x^p)^(1/2p) = 10^(1/20)
    x = (10 ** (smoothness / 10) - 1) ** (1 / smoothness)
    return 10 * np.log10(x * 10 ** (saturation_dbm / 10)) - gain_db


def test_compression_point_of_a_known_curve():
    pin = np.arange(0.0, 30.0)
    point, reached = compression_point(pin, rapp(pin))
    assert reached
    assert point == pytest.approx(rapp_p1db(), abs=0.1)


def test_no_compression_gives_the_ceiling():
    pin = np.arange(0.0, 17.0)
    point, reached = compression_point(pin, pin - 1.5 - 0.01 * pin)
    assert not reached
    assert point == 16.0


def test_gain_step_that_rises_before_it_falls():
    pin = np.arange(0.0, 6.0)
    pout = pin - 1.0 + np.array([0.0, 0.3, 0.0, -0.5, -1.2, -2.0])
    point, reached = compression_point(pin, pout)
    assert reached
    assert point == pytest.approx(3.0 + 0.5 / 0.7)


def test_falling_input_is_refused():
    with pytest.raises(ValueError):
        compression_point([2.0, 1.0], [0.0, 0.0])


def test_staircase_steps_and_their_powers():
    frequency = 2.441e9
    t = np.arange(0, 40e-9, 2e-12)
    levels = [0.5, 1.0, 2.0]
    corners = [0, 1e-9, 12e-9, 12.5e-9, 25e-9, 25.5e-9, 38e-9]
    envelope = np.interp(t, corners, [0, levels[0], levels[0], levels[1], levels[1], levels[2], levels[2]])
    found = steps(t, envelope)
    assert [round(level, 6) for *_, level in found] == levels
    signal = 0.5 * envelope * np.sin(2 * np.pi * frequency * t)
    for (start, stop, level) in found:
        power = step_powers(t, signal, frequency, start, stop, skip_cycles=4)
        assert power == pytest.approx(10 * np.log10((0.5 * level) ** 2 / 100 / 1e-3), abs=0.01)

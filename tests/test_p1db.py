import numpy as np
import pytest

from wanswitch.p1db import (available_peak, bias_tolerance, compression_point, last_cycles, mean, next_injection,
                             step_powers, steps)
from wanswitch.tones import FitError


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


def test_available_peak_of_known_powers():
    # 0 dBm into 50 ohm is 0.316 V peak at the load, twice that open-circuit
    assert available_peak(0.0) == pytest.approx(0.632456, abs=1e-6)
    assert available_peak(10.0) == pytest.approx(2.0, abs=1e-6)
    assert available_peak(0.0, 25.0) == pytest.approx(0.447214, abs=1e-6)


def test_mean_over_whole_cycles_of_a_capped_step():
    # the simulator's points: its 5 ps step cap, with a few shorter steps after breakpoints
    t = np.sort(np.concatenate((np.arange(0, 15e-9, 5e-12), [3.0011e-9, 7.5013e-9, 14.9987e-9])))
    frequency = 2.441e9
    values = -1.5e-6 + 30e-3 * np.sin(2 * np.pi * frequency * t + 0.3) + 4e-3 * np.cos(4 * np.pi * frequency * t)
    start, stop = last_cycles(t, frequency, 4)
    assert stop == t[-1]
    assert stop - start == pytest.approx(4 / frequency)
    assert mean(t, values, start, stop) == pytest.approx(-1.5e-6, abs=2e-8)


def test_mean_refuses_a_window_outside_the_run():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(FitError):
        mean(t, np.ones_like(t), -1e-12, 0.5e-9)
    with pytest.raises(FitError):
        mean(t, np.ones(5), 0, 0.5e-9)
    with pytest.raises(FitError):
        last_cycles(t, 2.441e9, 4)


def junction(source, resistance=306e3, volts=0.035):
    return lambda injected: source * np.exp(-injected * resistance / volts)


@pytest.mark.parametrize("source", [5e-6, 400e-6])
def test_next_injection_finds_the_settled_current(source):
    rectified = junction(source)
    trials = [(0.0, rectified(0.0))]
    for _ in range(3):
        guess = next_injection(trials, 306e3, 0.035)
        trials.append((guess, rectified(guess)))
    injected, settled = trials[-1]
    assert settled == pytest.approx(injected, rel=1e-6)
    # source * exp(-i R / V) = i gives i = W(source R / V) / (R / V), 0.7225 uA for 400 uA
    if source == 400e-6:
        assert injected == pytest.approx(0.7225e-6, rel=1e-3)


def test_next_injection_moves_towards_the_rectified_current():
    assert next_injection([(1e-6, 0.5e-6)], 306e3, 0.035) < 1e-6
    assert next_injection([(1e-6, 2.0e-6)], 306e3, 0.035) > 1e-6
    assert next_injection([(0.2e-6, -0.05e-6)], 306e3, 0.035) == -0.05e-6


def test_next_injection_takes_a_flat_current_at_once():
    trials = [(0.10e-6, 0.30e-6), (0.20e-6, 0.30e-6)]
    assert next_injection(trials, 306e3, 0.035) == pytest.approx(0.30e-6, rel=1e-6)


def test_next_injection_stays_inside_the_bracket():
    # +16 dBm at ss_hot: the nodes still moving between runs make the last two runs' slope steep
    trials = [(0.731e-6, 5.479e-6), (0.934e-6, 0.291e-6), (0.910e-6, 0.302e-6), (0.890e-6, 0.510e-6)]
    assert 0.85e-6 < next_injection(trials, 306e3, 0.035) < 0.87e-6
    # no junction conducts in the last run, so the secant between the bracketing runs serves
    trials = [(-0.058e-6, 0.053e-6), (0.026e-6, -0.056e-6)]
    assert next_injection(trials, 306e3, 0.035) == pytest.approx(-0.058e-6 + 0.111 * 0.084e-6 / 0.193, rel=1e-6)


def test_next_injection_halves_a_wide_bracket_where_the_secant_creeps():
    # +18 dBm at tt: the first runs start far below the settled state and read hundreds of uA
    trials = [(0.844e-6, 590.9e-6), (2.852e-6, 442.2e-6), (23.24e-6, 2.879e-6), (16.24e-6, 1.764e-6)]
    assert next_injection(trials, 40e3, 0.035) == pytest.approx((2.852e-6 * 16.24e-6) ** 0.5, rel=1e-6)


def test_next_injection_halves_a_bracket_from_zero_where_the_secant_creeps():
    trials = [(0.0, 5000e-6), (95.6e-6, 94.6e-6), (95.6e-6 + 1e-12, -1e-6)]
    assert next_injection(trials, 20e3, 0.035) == pytest.approx(0.5 * 95.6e-6, rel=1e-3)


def test_next_injection_refuses_garbled_trials():
    with pytest.raises(ValueError):
        next_injection([], 306e3, 0.035)
    with pytest.raises(ValueError):
        next_injection([(0.0, float("nan"))], 306e3, 0.035)
    with pytest.raises(ValueError):
        next_injection([(0.0, 1e-6)], -306e3, 0.035)


def test_bias_tolerance_follows_the_loss_slope():
    # 3 dB/V between the last two runs allows 0.01 dB / 3 dB/V
    assert bias_tolerance([(1.00, 2.00), (1.01, 2.03)], 0.01, 2.0, (2e-3, 15e-3)) == pytest.approx(3.333e-3, rel=1e-3)
    assert bias_tolerance([(1.01, 2.03), (1.00, 2.00)], 0.01, 2.0, (2e-3, 15e-3)) == pytest.approx(3.333e-3, rel=1e-3)
    assert bias_tolerance([(1.00, 2.00)], 0.01, 2.0, (2e-3, 15e-3)) == pytest.approx(5e-3)
    assert bias_tolerance([(1.00, 2.00), (1.05, 2.00)], 0.01, 2.0, (2e-3, 15e-3)) == 15e-3
    assert bias_tolerance([(1.00, 2.00), (1.01, 3.00)], 0.01, 2.0, (2e-3, 15e-3)) == 2e-3
    with pytest.raises(ValueError):
        bias_tolerance([], 0.01, 2.0, (15e-3, 2e-3))

import numpy as np
import pytest

from wanswitch.tones import FitError, dbc, fit, power_dbm, worst_sideband_dbc

CARRIER = 2.441e9
RIPPLE = 10e6


def jittered_time(stop, step, seed=1):
    """Uneven time points, as a transient with a variable step writes them."""
    rng = np.random.default_rng(seed)
    return np.cumsum(np.concatenate(([0.0], step * rng.uniform(0.5, 1.0, int(stop / step * 1.4)))))


def test_tone_of_known_power():
    t = jittered_time(20e-9, 5e-12)
    peak = np.sqrt(2 * 50 * 1e-3 * 10 ** (3.0 / 10))
    v = 0.4 + peak * np.cos(2 * np.pi * CARRIER * t + 0.7) + 0.05 * np.cos(2 * np.pi * 2 * CARRIER * t)
    dc, amplitudes, residual = fit(t, v, [CARRIER, 2 * CARRIER, 3 * CARRIER], 2e-9, 18e-9)
    assert power_dbm(amplitudes[CARRIER]) == pytest.approx(3.0, abs=0.01)
    assert np.angle(amplitudes[CARRIER]) == pytest.approx(0.7, abs=1e-3)
    assert dc == pytest.approx(0.4, abs=1e-4)
    assert residual < 1e-3


def test_power_reads_peak_not_rms():
    assert power_dbm(np.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)
    assert power_dbm(1.0, 50.0) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("depth", [2e-3, 2e-4])
def test_sideband_of_known_modulation_depth(depth):
    t = jittered_time(600e-9, 10e-12, seed=3)
    carrier = 0.2 * np.cos(2 * np.pi * CARRIER * t)
    v = (1 + depth * np.sin(2 * np.pi * RIPPLE * t)) * carrier + 0.01 * np.sin(2 * np.pi * RIPPLE * t)
    tones = [CARRIER, 2 * CARRIER, 3 * CARRIER, CARRIER - RIPPLE, CARRIER + RIPPLE, RIPPLE]
    _, amplitudes, _ = fit(t, v, tones, 300e-9, 500e-9)
    expected = 20 * np.log10(depth / 2)
    assert dbc(amplitudes[CARRIER - RIPPLE], amplitudes[CARRIER]) == pytest.approx(expected, abs=0.05)
    assert dbc(amplitudes[CARRIER + RIPPLE], amplitudes[CARRIER]) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("lower, upper", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_worst_sideband_is_the_larger_in_either_order(lower, upper):
    amplitudes = {CARRIER: 1.0, CARRIER - RIPPLE: lower, CARRIER + RIPPLE: upper}
    assert worst_sideband_dbc(amplitudes, CARRIER, CARRIER - RIPPLE, CARRIER + RIPPLE) == pytest.approx(-60.0)


def test_unequal_sidebands_are_told_apart():
    t = np.arange(0, 600e-9, 2e-12)
    v = (np.cos(2 * np.pi * CARRIER * t) + 1e-3 * np.cos(2 * np.pi * (CARRIER - RIPPLE) * t)
         + 1e-4 * np.cos(2 * np.pi * (CARRIER + RIPPLE) * t))
    _, amplitudes, _ = fit(t, v, [CARRIER, CARRIER - RIPPLE, CARRIER + RIPPLE], 300e-9, 500e-9)
    assert dbc(amplitudes[CARRIER - RIPPLE], amplitudes[CARRIER]) == pytest.approx(-60.0, abs=0.01)
    assert dbc(amplitudes[CARRIER + RIPPLE], amplitudes[CARRIER]) == pytest.approx(-80.0, abs=0.05)


def test_window_outside_the_run_fails():
    t = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(FitError):
        fit(t, np.cos(2 * np.pi * CARRIER * t), [CARRIER], 50e-9, 150e-9)


def test_too_coarse_sampling_fails():
    t = np.arange(0, 100e-9, 300e-12)
    with pytest.raises(FitError):
        fit(t, np.cos(2 * np.pi * CARRIER * t), [CARRIER], 0, 90e-9)


def test_window_too_short_to_separate_sidebands_fails():
    t = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(FitError):
        fit(t, np.cos(2 * np.pi * CARRIER * t), [CARRIER, CARRIER + RIPPLE], 0, 20e-9)

import numpy as np
import pytest

from wanswitch import model
from wanswitch.modelbench import BenchError, admittance_matrix, cubic_fit, supplies
from wanswitch.raw import RawError

OMEGA = np.array([2 * np.pi * model.CENTRE])


def two_port(elements):
    return model.ports_network(["a", "b", "m"], elements, [model.CENTRE], ports=("a", "b"))


@pytest.mark.parametrize("r", [5.0, 20.0, 100.0])
def test_series_resistor_loss(r):
    net = two_port([("a", "m", model.resistor(r / 2, OMEGA)), ("m", "b", model.resistor(r / 2, OMEGA))])
    assert -20 * np.log10(abs(net.s[0, 1, 0])) == pytest.approx(20 * np.log10(1 + r / 100), abs=1e-9)


def test_shunt_resistor_loss():
    net = two_port([("a", "b", model.resistor(1e-6, OMEGA)), ("a", None, model.resistor(50.0, OMEGA)),
                    ("m", None, model.resistor(1.0, OMEGA))])
    # 50 ohm across the line: S21 = 2 R / (2 R + 50) = 2/3
    assert abs(net.s[0, 1, 0]) == pytest.approx(2 / 3, rel=1e-5)


def test_stacks():
    assert model.stack_resistance([2.0, 3.0]) == pytest.approx(5.0)
    assert model.stack_capacitance([100e-15, 100e-15]) == pytest.approx(50e-15)
    assert model.stack_capacitance([100e-15, 300e-15]) == pytest.approx(75e-15)


def test_series_rc_round_trip():
    y = model.series_rc(7.5, 300e-15, OMEGA)[0]
    r, c = model.fit_series_rc(y, OMEGA[0])
    assert r == pytest.approx(7.5)
    assert c == pytest.approx(300e-15)
    with pytest.raises(model.ModelError):
        model.fit_series_rc(1 / (5 + 1j * 40), OMEGA[0])


def test_inductor_round_trip():
    impedance = 1 / model.series_rl(4.0, 3.9e-9, OMEGA)[0]
    assert model.fit_inductor(impedance, OMEGA[0]) == pytest.approx((4.0, 3.9e-9), rel=1e-9)
    assert model.fit_inductor(1 / model.series_rl(2.0, 1.3e-9, OMEGA)[0], OMEGA[0]) == pytest.approx((2.0, 1.3e-9))
    with pytest.raises(model.ModelError):
        model.fit_inductor(5 - 50j, OMEGA[0])
    with pytest.raises(model.ModelError):
        model.fit_inductor(-1 + 50j, OMEGA[0])


def test_reduce_keeps_series_pair():
    omega = OMEGA
    y = model.nodal_matrix(["a", "m", "b"], [("a", "m", model.resistor(2.0, omega)),
                                             ("m", "b", model.resistor(3.0, omega))], omega)
    reduced = model.reduce(y, [0, 2])
    assert -1 / reduced[0, 0, 1] == pytest.approx(5.0)


def test_iip3_and_p1db_from_ratio():
    ratio = -1e-2
    assert model.iip3_amplitude(ratio) == pytest.approx(np.sqrt(4 / 3 * 100))
    assert model.p1db_amplitude(ratio) == pytest.approx(np.sqrt(14.5))
    # 11.547 V peak in 50 ohm is 1.333 W
    assert model.iip3_dbm(ratio) == pytest.approx(10 * np.log10(4 / 3 * 100 / 100 / 1e-3))
    assert model.iip3_dbm(ratio) - model.p1db_dbm(ratio) == pytest.approx(10 * np.log10(4 / 3 / 0.145))


def test_cubic_ratio_recovers_polynomial():
    a1, a3 = 0.8 * np.exp(-1.2j), -0.004 + 0.003j
    amplitudes = np.array([0.3, 0.6, 0.9, 1.2])
    gains = a1 + 0.75 * a3 * amplitudes ** 2
    ratio, fitted = model.cubic_ratio(amplitudes, gains)
    assert ratio == pytest.approx(a3 / a1)
    assert fitted == pytest.approx(a1)


def test_cubic_ratio_sign():
    amplitudes = [0.5, 1.0, 1.5]
    compressing = model.cubic_ratio(amplitudes, [1 - 0.75 * 0.01 * a ** 2 for a in amplitudes])[0]
    expanding = model.cubic_ratio(amplitudes, [1 + 0.75 * 0.01 * a ** 2 for a in amplitudes])[0]
    assert compressing.real == pytest.approx(-0.01)
    assert expanding.real == pytest.approx(0.01)


@pytest.mark.parametrize("amplitudes, gains", [([1.0], [1.0]), ([1.0, 1.0], [1.0, 0.9]),
                                               ([1.0, 2.0], [1.0, np.nan]), ([1.0, 2.0], [1.0])])
def test_cubic_ratio_refuses(amplitudes, gains):
    with pytest.raises(model.ModelError):
        model.cubic_ratio(amplitudes, gains)


def test_intercept():
    assert model.intercept_dbm(0.0, -1.0, -61.0) == pytest.approx(30.0)


def steps(lowest):
    return [{"level": level, "amplitude": model.amplitude(level), "lowest": low,
             "gain": 0.9 * (1 - 0.75 * 0.01 * model.amplitude(level) ** 2)} for level, low in zip((0, 4, 6, 8), lowest)]


def test_cubic_fit_drops_clamping_levels():
    ratio, used = cubic_fit(steps([0.8, 0.5, 0.3, -0.1]))
    assert [step["level"] for step in used] == [0, 4, 6]
    assert ratio.real == pytest.approx(-0.01)


def test_cubic_fit_refuses_too_few():
    with pytest.raises(BenchError):
        cubic_fit(steps([0.8, 0.5, -0.1, -0.3]))


def test_supplies():
    assert supplies(".param vdd=3.0\n.param vdd12=1.08\n") == {"vdd": 3.0, "vdd12": 1.08}
    with pytest.raises(BenchError):
        supplies(".param vdd=3.0\n")


def test_extract_swapped_mode():
    size = len(model.NODES)
    with pytest.raises(model.ModelError):
        model.extract("tx", np.zeros((size, size), complex), np.zeros((size, size), complex), 10e6, (4 - 1e3j, 4 + 50j))
    with pytest.raises(model.ModelError):
        model.extract("ant", np.zeros((size, size), complex), np.zeros((size, size), complex), 10e6, (4 - 1e3j, 4 + 50j))


def test_admittance_matrix_missing_run(tmp_path):
    with pytest.raises(RawError):
        admittance_matrix(tmp_path, "tx", "")

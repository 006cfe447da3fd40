import numpy as np
import pytest
import skrf

import rawcases
from wanswitch import sparams
from wanswitch.sparams import PortError

BAND = np.linspace(2.400e9, 2.4835e9, 8)


def network(s, frequency=BAND):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


@pytest.mark.parametrize("mode", ["tx", "rx"])
def test_figures_from_a_raw_file(tmp_path, mode):
    path = tmp_path / f"sp_{mode}.raw"
    rawcases.write_sp(path, BAND, rawcases.switch_s(BAND, mode, 1.3, 31.0, -14.0, -13.4))
    figures = sparams.band_figures(sparams.network(path), mode)
    assert figures == pytest.approx({"il_db": 1.3, "iso_db": 31.0, "s11_db": -14.0, "s22_db": -13.4}, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_band_whichever_end_it_is_at(order):
    il = np.linspace(1.0, 1.6, BAND.size)[::order]
    iso = np.linspace(40.0, 28.0, BAND.size)[::order]
    s11 = np.linspace(-20.0, -11.0, BAND.size)[::order]
    s22 = np.linspace(-9.0, -24.0, BAND.size)[::order]
    figures = sparams.band_figures(network(rawcases.switch_s(BAND, "tx", il, iso, s11, s22)), "tx")
    assert figures == pytest.approx({"il_db": 1.6, "iso_db": 28.0, "s11_db": -11.0, "s22_db": -9.0})


@pytest.mark.parametrize("mode, port", [("tx", 1), ("rx", 2)])
def test_s22_is_the_match_of_the_throw_in_use(mode, port):
    s = rawcases.switch_s(BAND, mode, 1.2, 35.0, -15.0, -13.4)
    assert 20 * np.log10(abs(s[0, port, port])) == pytest.approx(-13.4)
    assert sparams.band_figures(network(s), mode)["s22_db"] == pytest.approx(-13.4)

    # the off throw reflects almost everything, so reading its port instead would show -0.9 dB
    other = 3 - port
    s[:, other, other] = 10 ** (-30 / 20)
    assert sparams.band_figures(network(s), mode)["s22_db"] == pytest.approx(-13.4)


def test_s22_is_not_the_antenna_match():
    s = rawcases.switch_s(BAND, "rx", 1.2, 35.0, -26.0, -11.0)
    figures = sparams.band_figures(network(s), "rx")
    assert figures["s22_db"] == pytest.approx(-11.0)
    assert figures["s11_db"] == pytest.approx(-26.0)


def test_worst_in_band_ignores_points_outside_the_band():
    frequency = np.concatenate(([2.3e9], BAND, [2.6e9]))
    il = np.concatenate(([5.0], np.full(BAND.size, 1.2), [5.0]))
    s = rawcases.switch_s(frequency, "rx", il, np.full(frequency.size, 30.0), np.full(frequency.size, -15.0))
    assert sparams.band_figures(network(s, frequency), "rx")["il_db"] == pytest.approx(1.2)


def test_swapped_throw_is_caught():
    s = rawcases.switch_s(BAND, "tx", 1.2, 35.0, -15.0)
    with pytest.raises(PortError):
        sparams.band_figures(network(s), "rx")


def test_swapped_ports_in_the_file_are_caught(tmp_path):
    s = rawcases.switch_s(BAND, "tx", 1.2, 35.0, -15.0)
    swapped = s[:, [0, 2, 1], :][:, :, [0, 2, 1]]
    path = tmp_path / "sp_tx.raw"
    rawcases.write_sp(path, BAND, swapped)
    with pytest.raises(PortError):
        sparams.band_figures(sparams.network(path), "tx")


def test_sweep_short_of_the_band_fails():
    frequency = np.linspace(2.40e9, 2.47e9, 8)
    with pytest.raises(PortError):
        sparams.band_figures(network(rawcases.switch_s(frequency, "tx", 1.2, 35.0, -15.0), frequency), "tx")


def test_spot_figures_at_the_three_channels():
    il = np.linspace(1.0, 1.7, BAND.size)
    spots = sparams.spot_figures(network(rawcases.switch_s(BAND, "tx", il, 35.0, -15.0)), "tx")
    assert list(spots) == [2.402e9, 2.441e9, 2.480e9]
    assert spots[2.441e9]["il_db"] == pytest.approx(np.interp(2.441e9, BAND, il), abs=1e-9)

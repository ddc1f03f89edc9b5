# ---------------------------------------------------------------------------
# test_noise.py   Known answers for the noise budget arithmetic
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy import integrate

from lpf import ladder, noise

RATE = ladder.CLOCK
CHOP = ladder.CLOCK / 2


# ---------------------------------------------------------------------------
# kT/C of one branch
# ---------------------------------------------------------------------------
def test_ktc_one_branch():
    assert noise.ktc_variance(10e-12, 100e-12, 300.0) == pytest.approx(1.657e-11, rel=1e-3, abs=0)


def test_ktc_scales_with_capacitors():
    base = noise.ktc_variance(10e-12, 100e-12, 300.0)
    assert noise.ktc_variance(20e-12, 100e-12, 300.0) == pytest.approx(2 * base, rel=1e-12, abs=0)
    assert noise.ktc_variance(10e-12, 200e-12, 300.0) == pytest.approx(base / 4, rel=1e-12, abs=0)
    assert noise.ktc_variance(10e-12, 100e-12, 343.15) == pytest.approx(base * 343.15 / 300.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("branch, integrating, kelvin, message", [
    (10e-12, 0.0, 300.0, "integrating capacitance"),
    (-10e-12, 100e-12, 300.0, "branch capacitance"),
    (10e-12, 100e-12, math.nan, "temperature"),
    (10e-12, "100p", 300.0, "not a number"),
])
def test_ktc_refuses(branch, integrating, kelvin, message):
    with pytest.raises(ValueError, match=message):
        noise.ktc_variance(branch, integrating, kelvin)


# ---------------------------------------------------------------------------
# Band integral
# ---------------------------------------------------------------------------
def test_flat_transfer():
    frequencies = np.linspace(0.0, RATE / 2, 65)
    gains = np.ones(65, complex)
    power = noise.inband_power(3e-10, gains, frequencies, RATE, 300.0, 3400.0)
    assert power == pytest.approx(3e-10 * 2 * 3100.0 / RATE, rel=1e-12, abs=0)


def test_band_edges_between_points():
    frequencies = np.array([0.0, 1000.0, 2000.0, 5000.0])
    gains = np.sqrt(frequencies / 1000.0) * np.exp(1j * frequencies / 1000.0)
    power = noise.inband_power(1.0, gains, frequencies, RATE, 300.0, 3400.0)
    assert power == pytest.approx(2 / RATE * (3400.0 ** 2 - 300.0 ** 2) / 2000.0, rel=1e-12, abs=0)


def test_ladder_parseval():
    coefficients = ladder.scaled()
    impulse = np.zeros(4000)
    impulse[0] = 1.0
    energy = np.sum(ladder.simulate(coefficients, impulse)[:, 4] ** 2)
    frequencies = np.linspace(0.0, RATE / 2, 20001)
    gains = ladder.response(coefficients, frequencies)[:, 4]
    assert noise.inband_power(1.0, gains, frequencies, RATE, 0.0, RATE / 2) == pytest.approx(energy, rel=1e-3, abs=0)


@pytest.mark.parametrize("low, high, message", [
    (100.0, 3400.0, "does not cover"),
    (300.0, 9000.0, "does not cover"),
    (3400.0, 300.0, "empty"),
])
def test_band_refused(low, high, message):
    frequencies = np.linspace(200.0, 8000.0, 40)
    with pytest.raises(ValueError, match=message):
        noise.inband_power(1.0, np.ones(40), frequencies, RATE, low, high)


@pytest.mark.parametrize("gains, frequencies, message", [
    (np.ones(3), [0.0, 4000.0], "equal length"),
    (np.ones(3), [0.0, 4000.0, 2000.0], "strictly increasing"),
    ([1.0, math.nan, 1.0], [0.0, 2000.0, 4000.0], "finite"),
    ([], [], "at least 2"),
])
def test_transfer_refused(gains, frequencies, message):
    with pytest.raises(ValueError, match=message):
        noise.inband_power(1.0, gains, frequencies, RATE, 300.0, 3400.0)


# ---------------------------------------------------------------------------
# Sampled OTA noise
# ---------------------------------------------------------------------------
def test_sampled_ota_against_integral():
    density, tau = 4e-17, 50e-9
    assert noise.sampled_ota_variance(density, tau) == pytest.approx(2e-10, rel=1e-12, abs=0)

    # integral over f / corner
    corner = 1 / (2 * math.pi * tau)
    area, _ = integrate.quad(lambda x: density / (1 + x ** 2), 0.0, math.inf)
    area *= corner
    assert noise.sampled_ota_variance(density, tau) == pytest.approx(area, rel=1e-6, abs=0)


def test_sampled_ota_refuses():
    with pytest.raises(ValueError, match="tau"):
        noise.sampled_ota_variance(4e-17, 0.0)
    with pytest.raises(ValueError, match="density"):
        noise.sampled_ota_variance(-4e-17, 50e-9)


# ---------------------------------------------------------------------------
# Chopper fold-back
# ---------------------------------------------------------------------------
def white(level):
    return lambda f: np.full(np.shape(f), level)


def test_white_noise_first_harmonic():
    folded = noise.chopped_flicker(white(1e-16), [1000.0, 3000.0], CHOP, harmonics=1)
    assert folded == pytest.approx(8 / math.pi ** 2 * 1e-16, rel=1e-12, abs=0)
    folded = noise.chopped_flicker(white(1e-16), [1000.0], CHOP, harmonics=2)
    assert folded == pytest.approx(8 / math.pi ** 2 * (1 + 1 / 9) * 1e-16, rel=1e-12, abs=0)


def test_white_noise_is_not_modulated():
    folded = noise.chopped_flicker(white(1e-16), [1000.0], CHOP, harmonics=2000)
    assert folded == pytest.approx(1e-16, rel=1e-3, abs=0)


def test_flicker_around_first_harmonic():
    def flicker(f):
        f = np.asarray(f, float)
        assert np.all(f >= 0)
        return 1e-12 / f

    frequencies = (1000.0, 3400.0, 100000.0)
    folded = noise.chopped_flicker(flicker, frequencies, CHOP, harmonics=1)
    expected = [4 / math.pi ** 2 * 1e-12 * (1 / abs(f - CHOP) + 1 / (f + CHOP)) for f in frequencies]
    assert folded == pytest.approx(expected, rel=1e-12, abs=0)


def test_fold_back_refuses():
    with pytest.raises(ValueError, match="psd"):
        noise.chopped_flicker(white(-1e-16), [1000.0], CHOP)
    with pytest.raises(ValueError, match="psd"):
        noise.chopped_flicker(white(math.nan), [1000.0], CHOP)
    with pytest.raises(ValueError, match="chopper frequency"):
        noise.chopped_flicker(white(1e-16), [1000.0], 0.0)
    with pytest.raises(ValueError, match="non-negative"):
        noise.chopped_flicker(white(1e-16), [-1000.0], CHOP)


# ---------------------------------------------------------------------------
# Total
# ---------------------------------------------------------------------------
def test_total_root_sum_square():
    assert noise.total_uvrms({"ktc": 9e-12, "ota": 16e-12}) == pytest.approx(5.0, rel=1e-12, abs=0)
    shares = {"ktc": 27e-6 ** 2, "ota": 27e-6 ** 2, "chopped": 5e-6 ** 2, "cascode": 3e-6 ** 2}
    assert noise.total_uvrms(shares) == pytest.approx(38.63, abs=0.01)


@pytest.mark.parametrize("shares, message", [
    ({}, "no noise shares"),
    ({"ktc": 9e-12, "ota": -1e-12}, "share ota"),
    ({"ktc": math.nan}, "share ktc"),
    ({"ktc": None}, "not a number"),
])
def test_total_refuses(shares, message):
    with pytest.raises(ValueError, match=message):
        noise.total_uvrms(shares)


def test_density_power_of_flat_band():
    frequencies = np.linspace(100.0, 5000.0, 491)
    power = noise.density_power(np.full(491, 1e-12), np.full(491, 2.0), frequencies, 300.0, 3400.0)
    assert power == pytest.approx(4e-12 * 3100.0, rel=1e-9, abs=0)


def test_density_power_refuses_negative_density():
    frequencies = np.linspace(100.0, 5000.0, 11)
    density = np.full(11, 1e-12)
    density[3] = -1e-12
    with pytest.raises(ValueError, match="non-negative"):
        noise.density_power(density, np.ones(11), frequencies, 300.0, 3400.0)

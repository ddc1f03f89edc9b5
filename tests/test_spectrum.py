# ---------------------------------------------------------------------------
# test_spectrum.py   Known answers for the harmonic fit, THD and gain
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from lpf import ladder, spectrum

RATE   = ladder.CLOCK
TONE   = 1000.0
WINDOW = 256


@pytest.fixture(scope="module")
def coefficients():
    return ladder.scaled()


@pytest.fixture(scope="module")
def poles(coefficients):
    return ladder.poles(coefficients)


def phase(count, frequency=TONE):
    return 2 * math.pi * frequency / RATE * np.arange(count)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
def test_dc_amplitude_and_phase():
    theta = phase(WINDOW)
    fit = spectrum.fit_tones(0.2 + 0.7 * np.cos(theta + 0.3), RATE, TONE, 3)
    assert fit.dc == pytest.approx(0.2, abs=1e-12)
    assert abs(fit.amplitudes[1] - 0.7 * np.exp(0.3j)) < 1e-12
    assert abs(fit.amplitudes[2]) < 1e-12
    assert fit.residual < 1e-12


def test_sine_has_minus_90_degrees():
    fit = spectrum.fit_tones(np.sin(phase(WINDOW)), RATE, TONE, 2)
    assert abs(fit.amplitudes[1] - (-1j)) < 1e-12


def test_partial_periods_fit_exactly():
    theta = phase(300)
    record = 0.5 * np.cos(theta) + 0.01 * np.cos(2 * theta - 1.0) + 0.002 * np.sin(5 * theta)
    fit = spectrum.fit_tones(record, RATE, TONE, 5)
    assert abs(fit.amplitudes[1] - 0.5) < 1e-12
    assert abs(fit.amplitudes[2] - 0.01 * np.exp(-1j)) < 1e-12
    assert abs(fit.amplitudes[5] - (-0.002j)) < 1e-12


def test_residual_of_white_noise():
    generator = np.random.default_rng(7)
    noise = generator.normal(0.0, 1e-3, 4096)
    fit = spectrum.fit_tones(np.cos(phase(4096)) + noise, RATE, TONE, 3)
    assert fit.residual == pytest.approx(1e-3, rel=0.05)


def test_conjugate_modes_collapse(poles):
    record = np.cos(phase(WINDOW))
    both = spectrum.fit_tones(record, RATE, TONE, 9, poles)
    upper = spectrum.fit_tones(record, RATE, TONE, 9, [z for z in poles if z.imag >= 0])
    assert abs(both.amplitudes[1] - upper.amplitudes[1]) < 1e-12


# ---------------------------------------------------------------------------
# THD
# ---------------------------------------------------------------------------
def test_ideal_ladder_floor(coefficients, poles):
    drive = 0.7 * np.sin(phase(384))
    output = ladder.simulate(coefficients, drive)[-WINDOW:, 4]
    assert spectrum.thd_db(output, RATE, TONE, modes=poles) < -75.0

    # Without the modes the start-up ringing reads as distortion near -68 dBc.
    assert spectrum.thd_db(output, RATE, TONE) > -75.0


def test_third_harmonic_beside_ringing(poles):
    slowest = max((z for z in poles if z.imag > 0), key=abs)
    assert np.angle(slowest) * RATE / (2 * math.pi) == pytest.approx(3700.0, rel=0.01)
    assert -1 / (RATE * math.log(abs(slowest))) == pytest.approx(0.25e-3, rel=0.03)

    n = np.arange(WINDOW)
    theta = phase(WINDOW)
    ringing = 0.05 * (slowest ** n * np.exp(0.7j)).real
    record = np.sin(theta) + 1e-3 * np.sin(3 * theta + 0.4) + ringing
    assert spectrum.thd_db(record, RATE, TONE, modes=poles) == pytest.approx(-60.0, abs=0.3)
    assert spectrum.thd_db(record, RATE, TONE, modes=[slowest]) == pytest.approx(-60.0, abs=0.3)
    assert abs(spectrum.thd_db(record, RATE, TONE) + 60.0) > 3.0


def test_thd_counts_every_harmonic():
    theta = phase(WINDOW)
    record = np.cos(theta) + 3e-3 * np.cos(2 * theta) + 4e-3 * np.cos(9 * theta)
    assert spectrum.thd_db(record, RATE, TONE) == pytest.approx(20 * math.log10(5e-3), abs=1e-9)
    assert spectrum.thd_db(record, RATE, TONE, harmonics=8) == pytest.approx(20 * math.log10(3e-3), abs=1e-9)


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------
def test_gain_sign_and_order():
    theta = phase(WINDOW)
    into = 0.7 * np.sin(theta)
    out = 0.35 * np.sin(theta - 0.4)
    assert spectrum.gain_db(out, into, RATE, TONE) == pytest.approx(-6.0206, abs=1e-4)
    assert spectrum.gain_db(into, out, RATE, TONE) == pytest.approx(6.0206, abs=1e-4)


def test_ladder_gain_matches_response(coefficients, poles):
    drive = 0.1 * np.sin(phase(384))
    output = ladder.simulate(coefficients, drive)[:, 4]
    expected = 20 * math.log10(abs(ladder.response(coefficients, [TONE])[0, 4]))
    measured = spectrum.gain_db(output[-WINDOW:], drive[-WINDOW:], RATE, TONE, poles)
    assert measured == pytest.approx(expected, abs=1e-6)


# ---------------------------------------------------------------------------
# Refused input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("record, message", [
    ([], "empty"),
    ([1.0, float("nan")] * 64, "NaN or inf"),
    ([1.0, float("inf")] * 64, "NaN or inf"),
    (np.ones((2, 64)), "one-dimensional"),
    (["0.1", "volts"] * 64, "not numeric"),
])
def test_garbled_records(record, message):
    with pytest.raises(ValueError, match=message):
        spectrum.fit_tones(record, RATE, TONE, 9)


def test_shortest_record():
    # DC and nine harmonics make 19 basis functions.
    record = np.cos(phase(38))
    spectrum.fit_tones(record, RATE, TONE, 9)
    with pytest.raises(ValueError, match="too short"):
        spectrum.fit_tones(record[:37], RATE, TONE, 9)


def test_modes_count_toward_length(poles):
    record = np.cos(phase(40))
    spectrum.fit_tones(record, RATE, TONE, 9)
    with pytest.raises(ValueError, match="too short"):
        spectrum.fit_tones(record, RATE, TONE, 9, poles)


def test_harmonic_at_nyquist():
    record = np.cos(phase(WINDOW))
    spectrum.fit_tones(record, RATE, TONE, 63)
    with pytest.raises(ValueError, match="Nyquist"):
        spectrum.fit_tones(record, RATE, TONE, 64)


def test_missing_tone():
    silence = np.zeros(WINDOW)
    with pytest.raises(ValueError, match="no tone"):
        spectrum.thd_db(silence, RATE, TONE)
    with pytest.raises(ValueError, match="no tone"):
        spectrum.gain_db(np.cos(phase(WINDOW)), silence, RATE, TONE)


def test_gain_names_the_bad_record():
    with pytest.raises(ValueError, match="output is empty"):
        spectrum.gain_db([], np.cos(phase(WINDOW)), RATE, TONE)
    with pytest.raises(ValueError, match="input holds NaN"):
        spectrum.gain_db(np.cos(phase(WINDOW)), [float("nan")] * WINDOW, RATE, TONE)


def test_bad_settings():
    record = np.cos(phase(WINDOW))
    with pytest.raises(ValueError, match="at least harmonic 2"):
        spectrum.thd_db(record, RATE, TONE, harmonics=1)
    with pytest.raises(ValueError, match="positive"):
        spectrum.fit_tones(record, 0.0, TONE, 3)
    with pytest.raises(ValueError, match="whole number"):
        spectrum.fit_tones(record, RATE, TONE, 2.5)
    with pytest.raises(ValueError, match="finite, non-zero pole"):
        spectrum.fit_tones(record, RATE, TONE, 3, [complex("nan")])


def test_remove_modes_leaves_the_tones():
    rate, tone = 128000.0, 1000.0
    n = np.arange(256)
    pole = 0.97 * np.exp(2j * np.pi * 3700.0 / rate)
    tones = 0.7 * np.sin(2 * np.pi * tone / rate * n) + 0.7e-3 * np.cos(2 * np.pi * 3 * tone / rate * n)
    ringing = 0.05 * (pole ** n).real
    cleaned = spectrum.remove_modes(tones + ringing, rate, tone, 9, [pole])
    assert np.max(np.abs(cleaned - tones)) < 1e-9
    assert np.max(np.abs(spectrum.remove_modes(tones + ringing, rate, tone, 9, []) - tones - ringing)) < 1e-12

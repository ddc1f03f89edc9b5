# ---------------------------------------------------------------------------
# test_compare.py   Record difference after gain and delay
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from lpf import compare

SAMPLES = np.arange(512)
TONE    = 1 / 128


def sine(gain=1.0, delay=0.0):
    return 0.7 * gain * np.sin(2 * np.pi * TONE * (SAMPLES - delay))


def test_gain_and_delay_are_removed():
    assert compare.fitted_rms(sine(), sine(gain=1.003, delay=0.01)) < 2e-6


def test_known_error_reads_its_rms():
    # 1 mV rms at the third harmonic, which no gain or delay can absorb
    error = 1e-3 * np.sqrt(2) * np.sin(2 * np.pi * 3 * TONE * SAMPLES)
    assert compare.fitted_rms(sine() + error, sine(gain=0.998)) == pytest.approx(1e-3, rel=0.02)
    assert compare.fitted_rms(sine(gain=0.998), sine() + error) == pytest.approx(1e-3, rel=0.02)


def test_doubled_error_reads_double():
    error = 1e-3 * np.sin(2 * np.pi * 5 * TONE * SAMPLES)
    single = compare.fitted_rms(sine() + error, sine())
    double = compare.fitted_rms(sine() + 2 * error, sine())
    assert double / single == pytest.approx(2, rel=0.02)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError, match="do not pair"):
        compare.fitted_rms(sine(), sine()[:-1])


def test_nan_fails():
    record = sine()
    record[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        compare.fitted_rms(sine(), record)


def test_garbled_fails():
    with pytest.raises(ValueError, match="not numeric"):
        compare.fitted_rms(sine(), ["x"] * 512)

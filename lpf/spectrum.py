# ---------------------------------------------------------------------------
# spectrum.py   Harmonic fit, THD and gain of sampled records
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Fit:
    dc:         float
    amplitudes: dict     # harmonic number to complex peak amplitude
    residual:   float    # RMS of what the fit leaves


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def _record(samples, name="record"):
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if record.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {record.shape}")
    if record.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(record)):
        raise ValueError(f"{name} holds NaN or inf")
    return record


def _modes(modes):
    """One complex pole per conjugate pair, with duplicates dropped."""
    unique = []
    for mode in modes:
        z = complex(mode)
        if not math.isfinite(abs(z)) or z == 0:
            raise ValueError(f"mode {mode} is not a finite, non-zero pole")
        z = z.conjugate() if z.imag < 0 else z
        if not any(abs(z - other) <= 1e-12 * abs(z) for other in unique):
            unique.append(z)
    return unique


# ---------------------------------------------------------------------------
# Least-squares fit
# ---------------------------------------------------------------------------
def _fit(samples, rate, frequency, harmonics, modes):
    """Record, basis, weights and the number of tone columns of the fit."""
    record = _record(samples)
    if not rate > 0 or not frequency > 0:
        raise ValueError(f"rate ({rate}) and frequency ({frequency}) must be positive")
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics must be a whole number of at least 1, got {harmonics}")
    harmonics = int(harmonics)
    if harmonics * frequency >= rate / 2:
        raise ValueError(f"harmonic {harmonics} of {frequency} Hz is at or above Nyquist ({rate / 2} Hz)")

    n = np.arange(record.size)
    columns = [np.ones(record.size)]
    for k in range(1, harmonics + 1):
        phase = 2 * math.pi * k * frequency / rate * n
        columns += [np.cos(phase), np.sin(phase)]
    tones = len(columns)
    for z in _modes(modes):
        power = z ** n
        columns.append(power.real)
        if z.imag != 0:
            columns.append(power.imag)

    if record.size < 2 * len(columns):
        raise ValueError(f"record of {record.size} samples is too short for {len(columns)} basis functions "
                         f"(needs {2 * len(columns)})")

    basis = np.column_stack(columns)
    return record, basis, np.linalg.lstsq(basis, record, rcond=None)[0], tones


def fit_tones(samples, rate, frequency, harmonics, modes=()):
    """Fit DC, harmonics k = 1..harmonics of frequency and the damped modes.

    Sample n of the record is at time n / rate, with n = 0 at its first
    sample, and harmonic k is Re(A_k exp(j 2 pi k frequency n / rate)).
    """
    record, basis, weights, _ = _fit(samples, rate, frequency, harmonics, modes)
    residual = record - basis @ weights
    amplitudes = {k: complex(weights[2 * k - 1], -weights[2 * k]) for k in range(1, int(harmonics) + 1)}
    return Fit(float(weights[0]), amplitudes, float(np.sqrt(np.mean(residual ** 2))))


def remove_modes(samples, rate, frequency, harmonics, modes):
    """The record less the damped modes that the fit finds in it."""
    record, basis, weights, tones = _fit(samples, rate, frequency, harmonics, modes)
    return record - basis[:, tones:] @ weights[tones:]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def thd_db(samples, rate, frequency, harmonics=9, modes=()):
    if harmonics < 2:
        raise ValueError(f"THD needs at least harmonic 2, got harmonics={harmonics}")
    fit = fit_tones(samples, rate, frequency, harmonics, modes)
    fundamental = abs(fit.amplitudes[1])
    if fundamental == 0:
        raise ValueError(f"record holds no tone at {frequency} Hz")
    distortion = math.sqrt(sum(abs(fit.amplitudes[k]) ** 2 for k in range(2, harmonics + 1)))
    if distortion == 0:
        return -math.inf
    return 20 * math.log10(distortion / fundamental)


def gain_db(output, input, rate, frequency, modes=()):
    out = abs(fit_tones(_record(output, "output"), rate, frequency, 1, modes).amplitudes[1])
    into = abs(fit_tones(_record(input, "input"), rate, frequency, 1, modes).amplitudes[1])
    if into == 0:
        raise ValueError(f"input holds no tone at {frequency} Hz")
    if out == 0:
        return -math.inf
    return 20 * math.log10(out / into)

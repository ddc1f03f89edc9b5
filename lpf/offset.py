# ---------------------------------------------------------------------------
# offset.py   Output offset over whole chopper periods
# ---------------------------------------------------------------------------
import math

import numpy as np


def window_mean(times, values, chopper_period, periods=32):
    """Signed mean of a piecewise-linear record over its last periods."""
    try:
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"offset record is not numeric: {error}") from None
    if times.ndim != 1 or values.ndim != 1:
        raise ValueError("times and values must be one-dimensional")
    if times.size != values.size:
        raise ValueError(f"times hold {times.size} points and values {values.size}")
    if times.size < 2:
        raise ValueError(f"offset record holds {times.size} points, needs at least 2")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("offset record holds NaN or inf")
    if not np.all(np.diff(times) > 0):
        raise ValueError("times are not strictly increasing")
    if not chopper_period > 0 or int(periods) != periods or periods < 1:
        raise ValueError(f"chopper period ({chopper_period}) must be positive and periods ({periods}) a whole number of at least 1")

    # Window
    window = periods * chopper_period
    start = times[-1] - window
    if start < times[0] - 1e-9 * window:
        raise ValueError(f"record of {times[-1] - times[0]:.6g} s is shorter than the "
                         f"{periods}-period window of {window:.6g} s")
    start = max(start, times[0])

    # Trapezoid over the window
    inside = times > start
    t = np.concatenate(([start], times[inside]))
    v = np.concatenate(([np.interp(start, times, values)], values[inside]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def output_offset(times, values, chopper_period, periods=32):
    """Magnitude of the mean over the last chopper periods."""
    # The sign is dropped here, before any worst case is picked, because a
    # limit with only a maximum would pass every negative offset.
    return abs(window_mean(times, values, chopper_period, periods))


def chopper_residue(samples):
    """Amplitude of the half-clock tone in one sample a clock period."""
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"samples are not numeric: {error}") from None
    if samples.ndim != 1:
        raise ValueError("samples must be one-dimensional")
    if samples.size < 2 or samples.size % 2:
        raise ValueError(f"{samples.size} samples, needs an even count of at least 2")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold NaN or inf")

    # An even count of samples cancels the mean exactly
    signs = np.where(np.arange(samples.size) % 2, -1.0, 1.0)
    return float(abs(np.mean(samples * signs)))


def worst(values):
    """Largest magnitude in a list of figures."""
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise ValueError(f"values are not numeric: {error}") from None
    if not values:
        raise ValueError("no values to pick the worst from")
    if any(math.isnan(value) for value in values):
        raise ValueError("values hold NaN")
    return max(abs(value) for value in values)

# ---------------------------------------------------------------------------
# noise.py   Arithmetic of the switched-capacitor noise budget
# ---------------------------------------------------------------------------
# The budget follows K.-C. Hsieh, Noise Limitations in Switched-Capacitor
# Filters, Sections 2.1 to 2.2 and Appendix III. Densities are one-sided.
import math

import numpy as np

BOLTZMANN = 1.380649e-23     # J/K


def _positive(name, value, allow_zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if math.isnan(value) or math.isinf(value) or value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name} must be a finite {'non-negative' if allow_zero else 'positive'} number, got {value}")
    return value


# ---------------------------------------------------------------------------
# Sampled sources
# ---------------------------------------------------------------------------
def ktc_variance(branch_farads, integrating_farads, kelvin):
    """Differential output-step variance per sample of one branch (V^2)."""
    branch = _positive("branch capacitance", branch_farads)
    integrating = _positive("integrating capacitance", integrating_farads)
    kelvin = _positive("temperature", kelvin)

    # Each phase on each side samples kT/C_b, which reaches the output
    # scaled by (C_b / C_I)^2.
    return 4 * BOLTZMANN * kelvin * branch / integrating ** 2


def sampled_ota_variance(density, tau):
    """White noise of one-sided density sampled after a single-pole settling."""
    return _positive("density", density, allow_zero=True) / (4 * _positive("tau", tau))


# ---------------------------------------------------------------------------
# Weighting and band integral
# ---------------------------------------------------------------------------
def inband_power(variance, gains, frequencies, rate, low, high):
    """Power in low..high of a white sequence filtered by the sampled transfer."""
    variance = _positive("variance", variance, allow_zero=True)
    rate = _positive("rate", rate)
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if frequencies.ndim != 1 or gains.shape != frequencies.shape:
        raise ValueError(f"gains {gains.shape} and frequencies {frequencies.shape} must be one row each of equal length")
    if frequencies.size < 2 or not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(gains)):
        raise ValueError("gains and frequencies must hold at least 2 finite points")
    if not np.all(np.diff(frequencies) > 0):
        raise ValueError("frequencies are not strictly increasing")
    if not low < high:
        raise ValueError(f"band {low} Hz to {high} Hz is empty")
    if low < frequencies[0] or high > frequencies[-1]:
        raise ValueError(f"grid {frequencies[0]} Hz to {frequencies[-1]} Hz does not cover the band {low} Hz to {high} Hz")

    power = np.abs(gains) ** 2
    inside = (frequencies > low) & (frequencies < high)
    f = np.concatenate(([low], frequencies[inside], [high]))
    p = np.concatenate(([np.interp(low, frequencies, power)], power[inside], [np.interp(high, frequencies, power)]))
    integral = np.sum((p[1:] + p[:-1]) * np.diff(f)) / 2
    return variance * 2 / rate * integral



def density_power(density, gains, frequencies, low, high):
    """Power in low..high of a continuous density (V^2/Hz) seen through gains."""
    density = np.asarray(density, dtype=float)
    if density.shape != np.shape(frequencies) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("density must be finite, non-negative and on the frequency grid")
    return inband_power(1.0, np.sqrt(density) * np.abs(np.asarray(gains)), frequencies, 2.0, low, high)

# ---------------------------------------------------------------------------
# Chopper fold-back
# ---------------------------------------------------------------------------
def chopped_flicker(psd, frequencies, chop, harmonics=15):
    """In-band density left by square-wave chopping, summed over the first
    harmonics odd harmonics of chop (k = 1, 3, 5, ...)."""
    frequencies = np.asarray(frequencies, dtype=float)
    chop = _positive("chopper frequency", chop)
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics must be a whole number of at least 1, got {harmonics}")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
        raise ValueError("frequencies must be finite and non-negative")

    density = np.zeros(frequencies.shape)
    for k in range(1, 2 * int(harmonics), 2):
        weight = (2 / (math.pi * k)) ** 2
        density = density + weight * (np.asarray(psd(np.abs(frequencies - k * chop)), dtype=float)
                                      + np.asarray(psd(frequencies + k * chop), dtype=float))
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("psd gave a negative, NaN or infinite density")
    return density


# ---------------------------------------------------------------------------
# Sum
# ---------------------------------------------------------------------------
def total_uvrms(shares):
    """Root-sum-square of powers in V^2, in uVrms."""
    if not shares:
        raise ValueError("no noise shares to add")
    total = 0.0
    for name, power in shares.items():
        total += _positive(f"share {name}", power, allow_zero=True)
    return math.sqrt(total) * 1e6

# ---------------------------------------------------------------------------
# ladder.py   Discrete-time leapfrog ladder of the filter
# ---------------------------------------------------------------------------
import math

import numpy as np

# ---------------------------------------------------------------------------
# Prototype and clock
# ---------------------------------------------------------------------------
PROTOTYPE = (1.1468, 1.3712, 1.9750, 1.3712, 1.1468)
CUTOFF    = 3400.0
CLOCK     = 128000.0
STATES    = ("v1", "i2", "v3", "i4", "v5")

# Branch keys are (integrator, source); the source "in" is the filter input.
# Odd integrators transfer in ph1 and even ones in ph2, so an even integrator
# sees the odd outputs of the same period and an odd one the even outputs of
# the period before.
SIGNS = {
    (1, "in"): +2, (1, 1): -1, (1, 2): -1,
    (2, 1):    +1, (2, 3): -1,
    (3, 2):    +1, (3, 4): -1,
    (4, 3):    +1, (4, 5): -1,
    (5, 4):    +1, (5, 5): -1,
}


def unscaled():
    """Branch coefficients before node scaling, each omega_c T over g."""
    step = 2 * math.pi * CUTOFF / CLOCK
    return {key: sign * step / PROTOTYPE[key[0] - 1] for key, sign in SIGNS.items()}


# ---------------------------------------------------------------------------
# State-space form, one clock period a step
# ---------------------------------------------------------------------------
def matrices(coefficients):
    """A, b and c of x[n] = A x[n-1] + b u[n-1], y = v5, from branch coefficients."""
    ph1 = np.eye(5)
    ph2 = np.eye(5)
    b = np.zeros(5)
    for (target, source), value in coefficients.items():
        row = target - 1
        if source == "in":
            b[row] = value
        elif target % 2:
            ph1[row, source - 1] += value
        else:
            ph2[row, source - 1] += value
    a = ph2 @ ph1
    b = ph2 @ b
    c = np.zeros(5)
    c[4] = 1.0
    return a, b, c


def response(coefficients, frequencies):
    """Complex gain from the input to every state, one row a frequency."""
    a, b, _ = matrices(coefficients)
    z = np.exp(2j * math.pi * np.asarray(frequencies, float) / CLOCK)
    # The input is sampled half a period before the odd integrators transfer.
    return np.array([np.linalg.solve(zk * np.eye(5) - a, b) for zk in z])


def charge_gains(coefficients, frequencies):
    """Gain from a unit step of every integrator output to the filter output.

    A noise charge q injected at integrator k in one period moves its output
    by q / C_I at once, so this is the transfer that weights that source.
    """
    a, _, c = matrices(coefficients)
    z = np.exp(2j * math.pi * np.asarray(frequencies, float) / CLOCK)
    gains = np.zeros((len(z), 5), complex)
    for index, zk in enumerate(z):
        inverse = np.linalg.inv(zk * np.eye(5) - a)
        gains[index] = zk * (c @ inverse)
    return gains


def poles(coefficients):
    """Natural modes of the ladder, as z-plane roots."""
    return np.linalg.eigvals(matrices(coefficients)[0])


# ---------------------------------------------------------------------------
# Node scaling
# ---------------------------------------------------------------------------
def scaled(grid=4000):
    """Coefficients with every state peaking at the output's peak gain."""
    coefficients = unscaled()
    frequencies = np.linspace(10.0, CLOCK / 2, grid)
    peaks = np.abs(response(coefficients, frequencies)).max(axis=0)
    factor = peaks[4] / peaks
    result = {}
    for (target, source), value in coefficients.items():
        gain = factor[target - 1] if source == "in" else factor[target - 1] / factor[source - 1]
        result[(target, source)] = value * gain
    return result


# ---------------------------------------------------------------------------
# Time domain
# ---------------------------------------------------------------------------
def simulate(coefficients, samples, state=None):
    """States after each period for input samples taken at the end of ph2."""
    a, b, _ = matrices(coefficients)
    x = np.zeros(5) if state is None else np.asarray(state, float)
    trace = np.zeros((len(samples), 5))
    for n, u in enumerate(samples):
        x = a @ x + b * u
        trace[n] = x
    return trace


def offset_gain(coefficients, integrator, periods=20000):
    """Output per volt of input offset at one integrator's OTA.

    The offset shifts that integrator's summing node, so every branch that
    dumps there leaves C_b times the offset on C_I each period, and its output
    moves by the offset itself on top of the charge held by C_I.
    """
    a, b, c = matrices({key: value for key, value in coefficients.items() if key[1] != "in"})
    row = integrator - 1
    leak = sum(abs(value) for (target, _), value in coefficients.items() if target == integrator)
    held = np.zeros(5)
    output = 0.0
    for _ in range(periods):
        visible = held.copy()
        visible[row] += 1.0
        ph1 = np.zeros(5)
        ph2 = np.zeros(5)
        for (target, source), value in coefficients.items():
            if source == "in":
                continue
            if target % 2:
                ph1[target - 1] += value * visible[source - 1]
        held = held + ph1
        held[row] += leak if integrator % 2 else 0.0
        visible = held.copy()
        visible[row] += 1.0
        for (target, source), value in coefficients.items():
            if source != "in" and target % 2 == 0:
                ph2[target - 1] += value * visible[source - 1]
        held = held + ph2
        held[row] += leak if integrator % 2 == 0 else 0.0
        output = held[4] + (1.0 if integrator == 5 else 0.0)
    return output


# ---------------------------------------------------------------------------
# Analog prototype
# ---------------------------------------------------------------------------
RIPPLE = 0.1                 # dB


def chebyshev_gain(frequencies, ripple=RIPPLE, order=len(PROTOTYPE), edge=CUTOFF):
    """Magnitude of the doubly terminated Chebyshev prototype with the input
    doubled, so 1 at DC for an odd order."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
        raise ValueError("frequencies must be finite and non-negative")
    x = frequencies / edge
    inside = np.cos(order * np.arccos(np.clip(x, -1.0, 1.0)))
    outside = np.cosh(order * np.arccosh(np.maximum(x, 1.0)))
    polynomial = np.where(x <= 1.0, inside, outside)
    return 1 / np.sqrt(1 + (10 ** (ripple / 10) - 1) * polynomial ** 2)

# ---------------------------------------------------------------------------
# integrator.py   Settled gain of one integrator at two input levels
# ---------------------------------------------------------------------------
import re

import numpy as np

from lpf.capacitors import EDGE_GROWTH, UNIT_MODEL

_UNIT = re.compile(rf"^x\S*\s+(\S+)\s+(\S+)\s+{UNIT_MODEL}\b(.*)$", re.I | re.M)
_SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)", re.I)


class IntegratorError(ValueError):
    pass


def unit_area(text, array):
    """Drawn area in um2 of every MIM unit from ARRAY_top_S to ARRAY_bottom_S, both sides."""
    total, count = 0.0, 0
    for top, bottom, rest in _UNIT.findall(text):
        for side in "pn":
            if (top.lower(), bottom.lower()) == (f"{array}_top_{side}", f"{array}_bottom_{side}"):
                sizes = {key.lower(): float(value) for key, value in _SIZE.findall(rest)}
                if set(sizes) != {"w", "l"}:
                    raise IntegratorError(f"a unit of {array} has no W and L")
                total += (sizes["w"] + EDGE_GROWTH) * (sizes["l"] + EDGE_GROWTH)
                count += 1
    if count == 0:
        raise IntegratorError(f"the netlist holds no unit of {array}")
    return total, count


def unit_ratio(text, numerator, denominator):
    return unit_area(text, numerator)[0] / unit_area(text, denominator)[0]


def level(samples, average):
    """Mean of the last `average` samples, an even count so that both chopper states weigh alike."""
    samples = np.asarray(samples, dtype=float)
    if average < 2 or average % 2:
        raise IntegratorError(f"average over an even count of two or more, not {average}")
    if samples.size < average:
        raise IntegratorError(f"{samples.size} samples, fewer than the {average} averaged")
    if not np.all(np.isfinite(samples)):
        raise IntegratorError("samples hold NaN or inf")
    return float(np.mean(samples[-average:]))


def two_level_gain(output_a, input_a, output_b, input_b, average):
    """Gain from the settled ends of two input levels; a constant offset cancels."""
    step_in = level(input_a, average) - level(input_b, average)
    if abs(step_in) < 1e-6:
        raise IntegratorError("the two input levels are equal")
    return (level(output_a, average) - level(output_b, average)) / step_in

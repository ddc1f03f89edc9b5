# ---------------------------------------------------------------------------
# integrator.py   Gain and transfer step of one integrator
# ---------------------------------------------------------------------------
import re

import numpy as np

from lpf.capacitors import EDGE_GROWTH, UNIT_MODEL

_UNIT = re.compile(rf"^x\S*\s+(\S+)\s+(\S+)\s+{UNIT_MODEL}\b(.*)$", re.I | re.M)
_SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)", re.I)


# An extraction names the integrating units by the integrator's own nets
INTEGRATING = {"p": ("sump", "outp"), "n": ("sumn", "outn")}


class IntegratorError(ValueError):
    pass


def plates(array, side):
    """The (top, bottom) net pairs that a unit of ARRAY on SIDE may join."""
    pairs = {(f"{array}_top_{side}", f"{array}_bottom_{side}")}
    if array == "integrate":
        pairs.add(INTEGRATING[side])
    return pairs


def unit_area(text, array):
    """Drawn area in um2 of every MIM unit of ARRAY, both sides."""
    total, count = 0.0, 0
    for top, bottom, rest in _UNIT.findall(text):
        for side in "pn":
            if (top.lower(), bottom.lower()) in plates(array, side):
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


def transfer_steps(output, source):
    """Output change over each transfer, with the source that it carried.
    OUTPUT holds one settled sample before the first transfer and one after
    each; SOURCE one sample a transfer."""
    output, source = np.asarray(output, dtype=float), np.asarray(source, dtype=float)
    if output.ndim != 1 or source.ndim != 1 or output.size != source.size + 1:
        raise IntegratorError(f"{output.size} output samples for {source.size} transfers, not one more")
    return np.diff(output), source


def step_gain(output_a, source_a, output_b, source_b, average):
    """Output step a transfer per volt of source, from the last AVERAGE
    transfers at each of two source levels; a constant drift cancels."""
    steps_a, carried_a = transfer_steps(output_a, source_a)
    steps_b, carried_b = transfer_steps(output_b, source_b)
    return two_level_gain(steps_a, carried_a, steps_b, carried_b, average)

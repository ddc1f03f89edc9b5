# ---------------------------------------------------------------------------
# clocks.py   Clock faults in a whole-filter record
# ---------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np


class ClockFaults(NamedTuple):
    reset_pulses: int
    chopper_states: int

    @property
    def total(self):
        return self.reset_pulses + self.chopper_states


def crossings(times, values, threshold, rising):
    """Interpolated instants where values cross threshold upward (or downward)."""
    above = values > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (threshold - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def high_intervals(times, values, threshold):
    """(start, end) of every high stretch; a stretch open at either end of the
    record starts or ends there."""
    starts = list(crossings(times, values, threshold, rising=True))
    ends = list(crossings(times, values, threshold, rising=False))
    if values[0] > threshold:
        starts.insert(0, times[0])
    if values[-1] > threshold:
        ends.append(times[-1])
    return list(zip(starts, ends))


def record_times(times):
    try:
        times = np.asarray(times, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"times are not numeric: {error}") from None
    if times.ndim != 1 or times.size < 2:
        raise ValueError("the record needs at least two time points")
    if not np.all(np.isfinite(times)) or not np.all(np.diff(times) > 0):
        raise ValueError("times are not finite and strictly increasing")
    return times


def checked(name, times, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if values.ndim != 1 or values.size != times.size:
        raise ValueError(f"{name} holds {values.size} points, the record {times.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or inf")
    return values


def count_faults(times, reset, cha, chb, period, threshold, chop_off=None, tolerance=0.02):
    """Reset pulses after the first release, plus chopper states (cha or chb
    high) that do not last one clock period within tolerance * period while
    chop_off is low. A state open at the end of the record counts only once it
    has outlasted the period."""
    times = record_times(times)
    if not period > 0 or not 0 < tolerance < 0.5:
        raise ValueError(f"period ({period}) must be positive and tolerance ({tolerance}) between 0 and 0.5")
    reset = checked("reset", times, reset)
    cha = checked("cha", times, cha)
    chb = checked("chb", times, chb)
    frozen = [] if chop_off is None else high_intervals(times, checked("chop_off", times, chop_off), threshold)

    # Release
    releases = crossings(times, reset, threshold, rising=False)
    if releases.size == 0:
        raise ValueError("reset is never released in the record")
    release = releases[0]
    pulses = int(np.count_nonzero(crossings(times, reset, threshold, rising=True) > release))

    # Chopper states
    slips = 0
    for line in (cha, chb):
        for start, end in high_intervals(times, line, threshold):
            if end <= release:
                continue
            start = max(start, release)
            if any(low < end and high > start for low, high in frozen):
                continue
            length = end - start
            still_open = end == times[-1] and line[-1] > threshold
            if still_open:
                slips += length > period * (1 + tolerance)
            else:
                slips += abs(length - period) > tolerance * period
    return ClockFaults(pulses, int(slips))

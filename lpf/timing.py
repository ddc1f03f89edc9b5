# ---------------------------------------------------------------------------
# timing.py   Output steps and settling after each clock edge
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

TOLERANCE = 1e-3             # V, band around the held value
AHEAD     = 1 / 16           # of a period, held value read before the next edge


class TimingError(ValueError):
    pass


@dataclass
class EdgeTiming:
    step: float              # V, largest change of the held value across this edge
    excursion: float         # V, largest departure from the settled value after this edge
    settle: float            # s, latest exit from the band after this edge
    window: float            # s, from the settled output to the next edge


@dataclass
class OutputTiming:
    rise: EdgeTiming
    fall: EdgeTiming


def settle_after(times, output, start, end, held, tolerance):
    """Largest departure from `held` after `start`, and the time after `start`
    at which the output enters the band around it for good, by `end`."""
    inside = (times > start) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise TimingError(f"fewer than two time points between {start:.6g} s and {end:.6g} s")
    segment_times, departure = times[inside], np.abs(output[inside] - held)
    outside = np.flatnonzero(departure > tolerance)
    if outside.size == 0:
        return float(departure.max()), 0.0
    return float(departure.max()), float(segment_times[min(outside[-1] + 1, departure.size - 1)] - start)


def output_timing(times, output, release, period, periods, duty=0.5, tolerance=TOLERANCE):
    """Steps and settling of a sampled-data output over the last `periods`
    clock periods of a record whose rising clk edges fall at release + k period."""
    times = np.asarray(times, dtype=float)
    output = np.asarray(output, dtype=float)
    if times.shape != output.shape or times.size < 2:
        raise TimingError("times and output differ in length or hold fewer than two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(output))):
        raise TimingError("the record holds NaN or inf")
    if not 0 < duty < 1 or periods < 2:
        raise TimingError(f"duty {duty} or period count {periods} out of range")

    last = int(np.floor((times[-1] - release) / period + 1e-9))
    first = last - periods
    if first < 1:
        raise TimingError(f"the record holds {last} periods after release, not {periods} and one more")

    # Edges in order, the held value read a sixteenth of a period before the next
    edges = []
    for k in range(first, last):
        rising = release + k * period
        edges += [("rise", rising), ("fall", rising + duty * period)]
    edges.append(("rise", release + last * period))
    instants = np.array([edge for _, edge in edges]) - AHEAD * period
    held = np.interp(instants, times, output)

    found = {"rise": [], "fall": []}
    for index, (kind, start) in enumerate(edges[:-1]):
        excursion, settle = settle_after(times, output, start, instants[index + 1], held[index + 1], tolerance)
        found[kind].append((abs(held[index + 1] - held[index]), excursion, settle))
    result = {}
    for kind, length in (("rise", duty * period), ("fall", (1 - duty) * period)):
        steps, excursions, settles = np.array(found[kind]).T
        result[kind] = EdgeTiming(float(steps.max()), float(excursions.max()), float(settles.max()),
                                  length - float(settles.max()))
    return OutputTiming(**result)


def print_timing(times, output, release, period, periods, duty=0.5):
    timing = output_timing(times, output, release, period, periods, duty)
    for name, edge in (("rise", timing.rise), ("fall", timing.fall)):
        print(f"step_{name}_mv = {edge.step * 1e3:.2f}")
        print(f"excursion_{name}_mv = {edge.excursion * 1e3:.2f}")
        print(f"settle_{name}_ns = {edge.settle * 1e9:.1f}")
        print(f"window_{name}_us = {edge.window * 1e6:.3f}")

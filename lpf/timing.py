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
    settle: float            # s, latest exit from the band after this edge
    window: float            # s, from the settled output to the next edge


@dataclass
class OutputTiming:
    rise: EdgeTiming
    fall: EdgeTiming


def settle_after(times, output, start, end, held, tolerance):
    """Time after `start` at which the output enters the band for good, by `end`."""
    inside = (times > start) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise TimingError(f"fewer than two time points between {start:.6g} s and {end:.6g} s")
    segment_times, segment = times[inside], output[inside]
    outside = np.flatnonzero(np.abs(segment - held) > tolerance)
    if outside.size == 0:
        return 0.0
    return float(segment_times[min(outside[-1] + 1, segment.size - 1)] - start)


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

    found = {"rise": ([], []), "fall": ([], [])}
    for index, (kind, start) in enumerate(edges[:-1]):
        steps, settles = found[kind]
        steps.append(abs(held[index + 1] - held[index]))
        settles.append(settle_after(times, output, start, instants[index + 1], held[index + 1], tolerance))
    rise_settle, fall_settle = max(found["rise"][1]), max(found["fall"][1])
    return OutputTiming(
        rise=EdgeTiming(max(found["rise"][0]), rise_settle, duty * period - rise_settle),
        fall=EdgeTiming(max(found["fall"][0]), fall_settle, (1 - duty) * period - fall_settle))


def print_timing(times, output, release, period, periods, duty=0.5):
    timing = output_timing(times, output, release, period, periods, duty)
    for name, edge in (("rise", timing.rise), ("fall", timing.fall)):
        print(f"step_{name}_mv = {edge.step * 1e3:.2f}")
        print(f"settle_{name}_ns = {edge.settle * 1e9:.1f}")
        print(f"window_{name}_us = {edge.window * 1e6:.3f}")

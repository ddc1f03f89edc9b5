# ---------------------------------------------------------------------------
# ready.py   Rise of lpf_ctrl's ready after reset release
# ---------------------------------------------------------------------------
from lpf import clocks


def rise_periods(times, ready, release, period, threshold):
    """Clock periods from the release edge to ready's rise. ready must be low
    at release, rise exactly once after it and stay high to the end of the
    record."""
    times = clocks.record_times(times)
    ready = clocks.checked("ready", times, ready)
    if not period > 0:
        raise ValueError(f"period ({period}) must be positive")

    after = times >= release
    if after.sum() < 2:
        raise ValueError(f"the record ends at {times[-1]:.6g} s, before release at {release:.6g} s")
    times, ready = times[after], ready[after]
    if ready[0] > threshold:
        raise ValueError("ready is high at release")

    rises = clocks.crossings(times, ready, threshold, rising=True)
    falls = clocks.crossings(times, ready, threshold, rising=False)
    if rises.size == 0:
        raise ValueError("ready never rises after release")
    if rises.size > 1 or falls.size > 0:
        raise ValueError(f"ready rises {rises.size} times and falls {falls.size} times after release")
    return (rises[0] - release) / period

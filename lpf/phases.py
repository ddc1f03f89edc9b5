# ---------------------------------------------------------------------------
# phases.py   Phase and chopper timing in clock generator records
# ---------------------------------------------------------------------------
import numpy as np

from lpf.clocks import checked, crossings, high_intervals, record_times


def following(instants, after, limit):
    """First of `instants` after each of `after`, within `limit`; a missing
    one raises, because it means a lost or merged edge."""
    index = np.searchsorted(instants, after, side="right")
    if np.any(index >= instants.size):
        raise ValueError("an edge has no partner before the record ends")
    found = instants[index]
    if np.any(found - after > limit):
        raise ValueError(f"an edge has no partner within {limit:.3g} s")
    return found


def gaps(times, falling, rising, threshold, limit):
    """Time from every fall of `falling` to the next rise of `rising`."""
    times = record_times(times)
    falls = crossings(times, checked("falling line", times, falling), threshold, rising=False)
    rises = crossings(times, checked("rising line", times, rising), threshold, rising=True)
    falls = falls[falls < rises[-1]] if rises.size else falls
    if falls.size == 0:
        raise ValueError("the record holds no fall followed by a rise")
    return following(rises, falls, limit) - falls


def advances(times, early, late, threshold, limit):
    """Time from every fall of `early` to the next fall of `late`."""
    times = record_times(times)
    early_falls = crossings(times, checked("early line", times, early), threshold, rising=False)
    late_falls = crossings(times, checked("late line", times, late), threshold, rising=False)
    early_falls = early_falls[early_falls < late_falls[-1]] if late_falls.size else early_falls
    if early_falls.size == 0:
        raise ValueError("the record holds no early fall followed by a late one")
    return following(late_falls, early_falls, limit) - early_falls


def nearest(instants, targets, limit):
    """The instant nearest each target; none within `limit` raises."""
    if instants.size == 0:
        raise ValueError("a chopper line never switches")
    index = np.clip(np.searchsorted(instants, targets), 1, instants.size - 1)
    before, after = instants[index - 1], instants[index]
    found = np.where(np.abs(targets - before) <= np.abs(after - targets), before, after)
    if np.any(np.abs(found - targets) > limit):
        raise ValueError(f"a chopper edge has no partner within {limit:.3g} s")
    return found


def chopper_overlap(times, cha, cha_n, chb, chb_n, threshold, limit):
    """Worst overlap of the two chopper states over every change, the last
    turn-off of the old state less the first turn-on of the new one, so a
    break is negative. Any stretch with both states on counts as positive."""
    times = record_times(times)
    lines = {name: checked(name, times, values) for name, values in
             (("cha", cha), ("cha_n", cha_n), ("chb", chb), ("chb_n", chb_n))}
    worst = -np.inf
    for on, on_n, off, off_n in (("chb", "chb_n", "cha", "cha_n"), ("cha", "cha_n", "chb", "chb_n")):
        turn_on = crossings(times, lines[on], threshold, rising=True)
        turn_on_n = crossings(times, lines[on_n], threshold, rising=False)
        turn_off = crossings(times, lines[off], threshold, rising=False)
        turn_off_n = crossings(times, lines[off_n], threshold, rising=True)
        if turn_on.size == 0:
            continue
        last_off = np.maximum(nearest(turn_off, turn_on, limit), nearest(turn_off_n, turn_on, limit))
        first_on = np.minimum(turn_on, nearest(turn_on_n, turn_on, limit))
        worst = max(worst, float(np.max(last_off - first_on)))
    if not np.isfinite(worst):
        raise ValueError("the chopper never changes state")

    a_on = (lines["cha"] > threshold) | (lines["cha_n"] < threshold)
    b_on = (lines["chb"] > threshold) | (lines["chb_n"] < threshold)
    both = (a_on & b_on).astype(float)
    for start, end in high_intervals(times, both, 0.5):
        worst = max(worst, end - start)
    return worst


def edges_in_gap(times, lines, ph1, ph2, threshold, windows):
    """True when every crossing of the given lines inside the (start, end)
    windows falls while both phases are below the threshold. The windows
    leave out reset, whose assertion moves the chopper at once."""
    times = record_times(times)
    ph1 = checked("ph1", times, ph1)
    ph2 = checked("ph2", times, ph2)
    if not windows:
        raise ValueError("no window to judge the chopper edges in")
    for name, values in lines.items():
        values = checked(name, times, values)
        for rising in (True, False):
            instants = crossings(times, values, threshold, rising)
            instants = instants[[any(start < instant < end for start, end in windows) for instant in instants]]
            if np.any(np.interp(instants, times, ph1) >= threshold):
                return False
            if np.any(np.interp(instants, times, ph2) >= threshold):
                return False
    return True


def release_delays(times, clk, rst_n, reset, threshold):
    """Delay of every reset release from the rising clk edge that follows the
    first falling clk edge that saw rst_n high."""
    times = record_times(times)
    clk = checked("clk", times, clk)
    rst_n = checked("rst_n", times, rst_n)
    reset = checked("reset", times, reset)
    clock_rises = crossings(times, clk, threshold, rising=True)
    clock_falls = crossings(times, clk, threshold, rising=False)
    releases = crossings(times, reset, threshold, rising=False)
    if releases.size == 0:
        raise ValueError("reset is never released in the record")
    delays = []
    for release in releases:
        asserted = crossings(times, rst_n, threshold, rising=False)
        asserted = asserted[asserted < release]
        start = asserted[-1] if asserted.size else times[0]
        seen = [fall for fall in clock_falls if start < fall and np.interp(fall, times, rst_n) > threshold]
        if not seen:
            raise ValueError(f"reset released at {release:.6g} s before any falling clk edge saw rst_n high")
        edge = clock_rises[clock_rises > seen[0]]
        if edge.size == 0:
            raise ValueError("the record ends before the release edge")
        delays.append(release - edge[0])
    return np.array(delays)


def state_periods(times, line, threshold, start):
    """Lengths of the full high-to-high cycles of a chopper line after start."""
    times = record_times(times)
    rises = crossings(times, checked("chopper line", times, line), threshold, rising=True)
    rises = rises[rises > start]
    if rises.size < 2:
        raise ValueError("the chopper line completes no cycle after release")
    return np.diff(rises)


def frozen_windows(times, chop_off, threshold, period, margin):
    """(start, end) stretches in which the chopper must hold state A: from the
    first clock period after chop_off rises (plus a margin) to its fall."""
    times = record_times(times)
    windows = []
    for start, end in high_intervals(times, checked("chop_off", times, chop_off), threshold):
        if end - start > period + margin:
            windows.append((start + period + margin, end))
    return windows


def held_in_a(times, windows, cha, cha_n, chb, chb_n, threshold):
    """True when state A is on and state B off at every point of every window."""
    times = record_times(times)
    lines = [checked(name, times, values) for name, values in
             (("cha", cha), ("cha_n", cha_n), ("chb", chb), ("chb_n", chb_n))]
    if not windows:
        raise ValueError("chop_off is never high for longer than a period")
    for start, end in windows:
        inside = (times >= start) & (times <= end)
        if not inside.any():
            raise ValueError("a chop_off window holds no time point")
        cha, cha_n, chb, chb_n = (values[inside] for values in lines)
        if np.any(cha <= threshold) or np.any(cha_n >= threshold):
            return False
        if np.any(chb >= threshold) or np.any(chb_n <= threshold):
            return False
    return True


def mean_current(times, current, start, stop):
    """Average of a supply branch current between start and stop, sign
    turned so that current drawn from the supply is positive."""
    times = record_times(times)
    current = checked("current", times, current)
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError("the averaging window lies outside the record")
    grid = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    values = np.interp(grid, times, current)
    return -np.trapezoid(values, grid) / (stop - start)


def transitions(times, values, vdd, low=0.1, high=0.9):
    """10 % to 90 % times of every edge that crosses half of vdd, rising and
    falling alike. A glitch that stays on one side of half vdd is no edge."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.size < 2 or times.size != values.size:
        raise ValueError("a line needs as many values as times, two at least")
    durations = []
    for rising in (True, False):
        middles = crossings(times, values, vdd / 2, rising)
        starts = crossings(times, values, (low if rising else high) * vdd, rising)
        ends = crossings(times, values, (high if rising else low) * vdd, rising)
        for middle in middles:
            before, after = starts[starts <= middle], ends[ends >= middle]
            if before.size == 0 or after.size == 0:
                raise ValueError(f"the edge at {middle:.6g} s starts or ends outside the record")
            durations.append(after[0] - before[-1])
    if not durations:
        raise ValueError("the line has no full edge")
    return np.array(durations)

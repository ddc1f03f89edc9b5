# ---------------------------------------------------------------------------
# test_phases.py   Phase and chopper timing of clock generator records
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from lpf import phases

PERIOD = 7.8125e-6
VDD    = 1.8
EDGE   = 1e-9
LIMIT  = PERIOD / 4


# ---------------------------------------------------------------------------
# Synthetic lines
# ---------------------------------------------------------------------------
def line(times, rises, falls, start_high=False):
    """Rail-to-rail line with 1 ns ramps at the given edges."""
    level = np.full(times.size, VDD if start_high else 0.0)
    for instants, sign in ((rises, 1), (falls, -1)):
        for instant in instants:
            level = level + sign * np.clip((times - instant) / EDGE, 0, 1) * VDD
    return level


def two_phases(times, periods, gap_rising, gap_falling, advance):
    """ph1 high in the first half of each period, ph2 in the second, with the
    given gaps after the falls and early lines that fall `advance` sooner."""
    starts = np.arange(periods) * PERIOD
    half = PERIOD / 2
    ph1 = line(times, starts + gap_rising, starts + half)
    ph2 = line(times, starts + half + gap_falling, starts + PERIOD)
    ph1e = line(times, starts + gap_rising, starts + half - advance)
    ph2e = line(times, starts + half + gap_falling, starts + PERIOD - advance)
    return ph1, ph2, ph1e, ph2e


TIMES = np.linspace(0, 6.2 * PERIOD, 600001)


# ---------------------------------------------------------------------------
# Gaps and advances
# ---------------------------------------------------------------------------
def test_gaps_read_both_edges():
    ph1, ph2, _, _ = two_phases(TIMES, 6, 30e-9, 12e-9, 5e-9)
    after_ph1 = phases.gaps(TIMES, ph1, ph2, VDD / 2, LIMIT)
    after_ph2 = phases.gaps(TIMES, ph2, ph1, VDD / 2, LIMIT)
    assert after_ph1 == pytest.approx(12e-9, abs=1e-11)
    assert after_ph2 == pytest.approx(30e-9, abs=1e-11)


def test_gaps_other_order():
    ph1, ph2, _, _ = two_phases(TIMES, 6, 12e-9, 30e-9, 5e-9)
    assert phases.gaps(TIMES, ph1, ph2, VDD / 2, LIMIT) == pytest.approx(30e-9, abs=1e-11)
    assert phases.gaps(TIMES, ph2, ph1, VDD / 2, LIMIT) == pytest.approx(12e-9, abs=1e-11)


def test_overlapping_phases_give_no_short_gap():
    starts = np.arange(6) * PERIOD
    ph1 = line(TIMES, starts, starts + PERIOD / 2 + 20e-9)
    ph2 = line(TIMES, starts + PERIOD / 2, starts + PERIOD - 1e-9)
    with pytest.raises(ValueError):
        phases.gaps(TIMES, ph1, ph2, VDD / 2, 100e-9)


def test_advance():
    ph1, ph2, ph1e, ph2e = two_phases(TIMES, 6, 20e-9, 20e-9, 5e-9)
    assert phases.advances(TIMES, ph1e, ph1, VDD / 2, LIMIT) == pytest.approx(5e-9, abs=1e-11)
    # swapped lines: the late line falls first, so no partner within the limit
    with pytest.raises(ValueError):
        phases.advances(TIMES, ph1, ph1e, VDD / 2, 100e-9)


# ---------------------------------------------------------------------------
# Chopper
# ---------------------------------------------------------------------------
def chopper(times, breaks, count=5):
    """State A then B one period each; `breaks` gives the break of each change."""
    changes = (np.arange(count) + 1) * PERIOD + 20e-9
    cha_falls, cha_rises, chb_rises, chb_falls = [], [], [], []
    for k, change in enumerate(changes):
        if k % 2 == 0:
            cha_falls.append(change)
            chb_rises.append(change + breaks[k])
        else:
            chb_falls.append(change)
            cha_rises.append(change + breaks[k])
    cha = line(times, cha_rises, cha_falls, start_high=True)
    chb = line(times, chb_rises, chb_falls)
    return cha, VDD - cha, chb, VDD - chb


def test_overlap_is_worst_break():
    lines = chopper(TIMES, [4e-9, 2e-9, 6e-9, 3e-9, 5e-9])
    assert phases.chopper_overlap(TIMES, *lines, VDD / 2, LIMIT) == pytest.approx(-2e-9, abs=1e-11)
    lines = chopper(TIMES, [2e-9, 4e-9, 3e-9, 6e-9, 5e-9])
    assert phases.chopper_overlap(TIMES, *lines, VDD / 2, LIMIT) == pytest.approx(-2e-9, abs=1e-11)


def test_overlap_positive_when_both_on():
    lines = chopper(TIMES, [4e-9, -3e-9, 6e-9, 3e-9, 5e-9])
    assert phases.chopper_overlap(TIMES, *lines, VDD / 2, LIMIT) == pytest.approx(3e-9, abs=1e-11)


def test_late_complement_counts():
    cha, cha_n, chb, chb_n = chopper(TIMES, [4e-9] * 5)
    late = (np.arange(5) + 1) * PERIOD + 20e-9
    cha_n = line(TIMES, late[0::2] + 3e-9, late[1::2] + 4e-9)
    assert phases.chopper_overlap(TIMES, cha, cha_n, chb, chb_n, VDD / 2, LIMIT) == pytest.approx(-1e-9, abs=1e-11)


def test_edges_in_gap():
    ph1, ph2, _, _ = two_phases(TIMES, 6, 30e-9, 30e-9, 5e-9)
    cha, cha_n, chb, chb_n = chopper(TIMES, [4e-9] * 5)
    lines = {"cha": cha, "cha_n": cha_n, "chb": chb, "chb_n": chb_n}
    everything = [(0, TIMES[-1])]
    assert phases.edges_in_gap(TIMES, lines, ph1, ph2, VDD / 2, everything)
    ph1, ph2, _, _ = two_phases(TIMES, 6, 10e-9, 30e-9, 5e-9)
    assert not phases.edges_in_gap(TIMES, lines, ph1, ph2, VDD / 2, everything)
    # the late edges lie outside a window that ends after the second change
    assert phases.edges_in_gap(TIMES, lines, ph1, ph2, VDD / 2, [(0, 2.5 * PERIOD)]) is False
    assert phases.edges_in_gap(TIMES, lines, ph1, ph2, VDD / 2, [(2.5 * PERIOD, 2.6 * PERIOD)])


# ---------------------------------------------------------------------------
# Release, freeze and current
# ---------------------------------------------------------------------------
def test_release_waits_for_a_falling_edge_that_saw_rst_n():
    starts = np.arange(6) * PERIOD
    clk = line(TIMES, starts + 1e-9, starts + PERIOD / 2)
    # rst_n rises while clk is low, so the next rising edge is too early
    rst_n = line(TIMES, [0.7 * PERIOD], [])
    right = line(TIMES, [], [2 * PERIOD + 16e-9], start_high=True)
    early = line(TIMES, [], [PERIOD + 16e-9], start_high=True)
    assert phases.release_delays(TIMES, clk, rst_n, right, VDD / 2) == pytest.approx([15e-9], abs=1e-10)
    assert phases.release_delays(TIMES, clk, rst_n, early, VDD / 2)[0] < 0


def test_frozen_windows_and_hold():
    chop_off = line(TIMES, [1.3 * PERIOD], [4.6 * PERIOD])
    windows = phases.frozen_windows(TIMES, chop_off, VDD / 2, PERIOD, 200e-9)
    assert windows[0][0] == pytest.approx(2.3 * PERIOD + 200e-9 + EDGE / 2, rel=1e-6)
    held = np.full(TIMES.size, VDD)
    low = np.zeros(TIMES.size)
    assert phases.held_in_a(TIMES, windows, held, low, low, held, VDD / 2)
    slip = held.copy()
    slip[(TIMES > 3 * PERIOD) & (TIMES < 3 * PERIOD + 30e-9)] = 0
    assert not phases.held_in_a(TIMES, windows, slip, low, low, held, VDD / 2)


def test_mean_current_sign_and_scale():
    current = -3e-6 * (1 + np.sin(2 * np.pi * TIMES / PERIOD))
    assert phases.mean_current(TIMES, current, PERIOD, 5 * PERIOD) == pytest.approx(3e-6, rel=1e-4)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
def test_garbled_input_fails():
    ph1, ph2, _, _ = two_phases(TIMES, 6, 20e-9, 20e-9, 5e-9)
    broken = ph2.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        phases.gaps(TIMES, ph1, broken, VDD / 2, LIMIT)
    with pytest.raises(ValueError):
        phases.gaps(TIMES, ph1, ph2[:-1], VDD / 2, LIMIT)
    with pytest.raises(ValueError):
        phases.gaps(TIMES[::-1], ph1, ph2, VDD / 2, LIMIT)
    with pytest.raises(ValueError):
        phases.chopper_overlap(TIMES, ph1, ph1, ph1, ["x"] * TIMES.size, VDD / 2, LIMIT)


def test_transitions_of_both_edges():
    times = np.array([0, 1, 2, 3, 4, 5, 6], dtype=float) * 1e-9
    values = np.array([0, 0, 1.8, 1.8, 1.8, 0, 0])
    durations = phases.transitions(times, values, 1.8)
    # a straight ramp over 1 ns spends 0.8 ns between 10 % and 90 %
    assert sorted(durations) == pytest.approx([0.8e-9, 0.8e-9], abs=1e-15)
    slow = np.array([0, 0, 0.9, 1.8, 1.8, 1.8, 0])
    durations = phases.transitions(times, slow, 1.8)
    assert sorted(durations) == pytest.approx([0.8e-9, 1.6e-9], abs=1e-15)


def test_glitch_is_no_edge():
    times = np.arange(12, dtype=float) * 1e-9
    values = np.array([0, 0, 0.3, 0, 0, 0, 1.8, 1.8, 1.7, 1.0, 1.8, 1.8])
    # the 0.3 V glitch is ignored, and the dip to 1.0 V still holds above half
    assert phases.transitions(times, values, 1.8) == pytest.approx([0.8e-9], abs=1e-15)


def test_transitions_without_an_edge_fail():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        phases.transitions(times, np.full(11, 0.5), 1.8)
    with pytest.raises(ValueError):
        phases.transitions(times, np.zeros(10), 1.8)

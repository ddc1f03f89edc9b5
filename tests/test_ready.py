# ---------------------------------------------------------------------------
# test_ready.py   Rise of ready after release
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from lpf import ready

PERIOD  = 7.8125e-6
VDD     = 1.8
RELEASE = 8.5 * PERIOD
EDGE    = 3e-9


def line(times, edges):
    """Rail-to-rail line, low at the start, toggled with 3 ns ramps at edges."""
    level = np.zeros(times.size)
    for number, instant in enumerate(edges):
        ramp = np.clip((times - instant) / EDGE, 0, 1) * VDD
        level += ramp if number % 2 == 0 else -ramp
    return level


def times_to(periods):
    return np.linspace(0, RELEASE + periods * PERIOD, 200000)


def test_rise_reads_its_period_count():
    times = times_to(256)
    for count in (239.5, 120.5):
        record = line(times, [RELEASE + count * PERIOD - EDGE / 2])
        assert ready.rise_periods(times, record, RELEASE, PERIOD, VDD / 2) == pytest.approx(count, abs=0.01)


def test_rise_counts_from_release():
    times = times_to(256)
    record = line(times, [RELEASE + 100 * PERIOD])
    later = ready.rise_periods(times, record, RELEASE - 10 * PERIOD, PERIOD, VDD / 2)
    assert later == pytest.approx(110, abs=0.01)


def test_ready_that_never_rises_fails():
    times = times_to(256)
    with pytest.raises(ValueError, match="never rises"):
        ready.rise_periods(times, np.zeros(times.size), RELEASE, PERIOD, VDD / 2)


def test_ready_that_falls_again_fails():
    times = times_to(256)
    record = line(times, [RELEASE + 200 * PERIOD, RELEASE + 210 * PERIOD])
    with pytest.raises(ValueError, match="falls 1 times"):
        ready.rise_periods(times, record, RELEASE, PERIOD, VDD / 2)


def test_ready_high_at_release_fails():
    times = times_to(256)
    record = line(times, [RELEASE / 2])
    with pytest.raises(ValueError, match="high at release"):
        ready.rise_periods(times, record, RELEASE, PERIOD, VDD / 2)


def test_record_ending_before_release_fails():
    times = np.linspace(0, RELEASE / 2, 1000)
    with pytest.raises(ValueError, match="before release"):
        ready.rise_periods(times, np.zeros(times.size), RELEASE, PERIOD, VDD / 2)


def test_garbled_ready_fails():
    times = times_to(256)
    record = line(times, [RELEASE + 200 * PERIOD])
    record[5000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        ready.rise_periods(times, record, RELEASE, PERIOD, VDD / 2)
    with pytest.raises(ValueError, match="holds"):
        ready.rise_periods(times, record[:-3], RELEASE, PERIOD, VDD / 2)

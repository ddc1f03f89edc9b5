# ---------------------------------------------------------------------------
# test_timing.py   Output steps and settling after clock edges
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from lpf import timing

PERIOD  = 7.8125e-6
RELEASE = 8.5 * PERIOD
TAU     = 50e-9


def record(rise_step, fall_step, periods=12, delay=20e-9, duty=0.5):
    """An output that steps after each edge and settles with TAU, alternating sign each period."""
    times = np.arange(0.0, RELEASE + periods * PERIOD + 1e-12, 1e-9)
    output = np.zeros_like(times)
    level = 0.0
    for k in range(1, periods):
        sign = 1 if k % 2 else -1
        for start, step in ((RELEASE + k * PERIOD, rise_step), (RELEASE + (k + duty) * PERIOD, fall_step)):
            begin = start + delay
            after = times >= begin
            target = level + sign * step
            output[after] = target - (target - level) * np.exp(-(times[after] - begin) / TAU)
            level = target
    return times, output


def settle(step, delay=20e-9):
    return delay + TAU * np.log(step / timing.TOLERANCE)


def test_known_steps_and_settling():
    times, output = record(0.34, 0.12)
    found = timing.output_timing(times, output, RELEASE, PERIOD, 8)
    assert found.rise.step == pytest.approx(0.34, rel=1e-3)
    assert found.fall.step == pytest.approx(0.12, rel=1e-3)
    assert found.rise.excursion == pytest.approx(0.34, rel=1e-2)
    assert found.rise.settle == pytest.approx(settle(0.34), abs=2e-9)
    assert found.fall.settle == pytest.approx(settle(0.12), abs=2e-9)
    assert found.rise.window == pytest.approx(PERIOD / 2 - settle(0.34), abs=2e-9)


def test_glitch_counts_as_excursion_not_step():
    times, output = record(0.02, 0.0)
    glitch = (times > RELEASE + 9 * PERIOD + 20e-9) & (times < RELEASE + 9 * PERIOD + 30e-9)
    output[glitch] += 0.3
    found = timing.output_timing(times, output, RELEASE, PERIOD, 8)
    assert found.rise.step == pytest.approx(0.02, rel=1e-3)
    assert found.rise.excursion == pytest.approx(0.3, abs=0.02)
    assert found.fall.excursion < 2e-3


def test_edges_in_the_other_order():
    times, output = record(0.12, 0.34)
    found = timing.output_timing(times, output, RELEASE, PERIOD, 8)
    assert found.rise.step == pytest.approx(0.12, rel=1e-3)
    assert found.fall.step == pytest.approx(0.34, rel=1e-3)
    assert found.fall.settle > found.rise.settle


def test_duty_moves_the_falling_edge():
    times, output = record(0.2, 0.1, duty=0.45)
    found = timing.output_timing(times, output, RELEASE, PERIOD, 8, duty=0.45)
    assert found.fall.settle == pytest.approx(settle(0.1), abs=2e-9)
    assert found.rise.window == pytest.approx(0.45 * PERIOD - settle(0.2), abs=2e-9)


def test_quiet_output_settles_at_once():
    times, output = record(0.0, 0.0)
    found = timing.output_timing(times, output + 0.3, RELEASE, PERIOD, 8)
    assert (found.rise.settle, found.fall.step) == (0.0, 0.0)


def test_short_record_fails():
    times, output = record(0.34, 0.12, periods=4)
    with pytest.raises(timing.TimingError):
        timing.output_timing(times, output, RELEASE, PERIOD, 8)


def test_drift_shortens_the_window():
    times, output = record(0.0, 0.0)
    found = timing.output_timing(times, (times - RELEASE) * 1e3, RELEASE, PERIOD, 8)
    assert found.rise.settle == pytest.approx(PERIOD * 7 / 16 - 1e-6, abs=2e-9)


def test_garbled_record_fails():
    times, output = record(0.34, 0.12)
    output[100] = np.nan
    with pytest.raises(timing.TimingError):
        timing.output_timing(times, output, RELEASE, PERIOD, 8)
    with pytest.raises(timing.TimingError):
        timing.output_timing(times, output[:-5], RELEASE, PERIOD, 8)

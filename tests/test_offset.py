# ---------------------------------------------------------------------------
# test_offset.py   Known answers for the output offset and its worst case
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from lpf import ladder, offset

CLOCK_PERIOD   = 1 / ladder.CLOCK
CHOPPER_PERIOD = 2 * CLOCK_PERIOD
WINDOW         = 32 * CHOPPER_PERIOD


# ---------------------------------------------------------------------------
# Mean over the window
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("final", [1.5e-3, -1.5e-3])
def test_ladder_step_response(final):
    steps = ladder.simulate(ladder.scaled(), np.full(128, final))[:, 4]
    times = np.arange(1, 129) * CLOCK_PERIOD
    assert offset.output_offset(times, steps, CHOPPER_PERIOD) == pytest.approx(abs(final), rel=0.01)


@pytest.mark.parametrize("cut", [0, 5])
def test_chopper_ripple_cancels(cut):
    points = 16
    index = np.arange(64 * points + 1 - cut)
    times = index * CHOPPER_PERIOD / points
    square = np.where(index % points < points // 2, 3e-3, -3e-3)
    assert offset.output_offset(times, 2e-3 + square, CHOPPER_PERIOD) == pytest.approx(2e-3, rel=1e-9)


def test_window_is_the_last_one():
    generator = np.random.default_rng(3)
    times = np.sort(generator.uniform(0.0, 1e-3, 500))
    expected = times[-1] - WINDOW / 2
    assert offset.output_offset(times, times, CHOPPER_PERIOD) == pytest.approx(expected, rel=1e-12)
    assert offset.output_offset(times, times, CHOPPER_PERIOD, periods=8) == pytest.approx(times[-1] - 4 * CHOPPER_PERIOD, rel=1e-12)


def test_record_exactly_one_window():
    times = np.linspace(0.0, WINDOW, 65)
    assert offset.output_offset(times, np.full(65, -0.8e-3), CHOPPER_PERIOD) == pytest.approx(0.8e-3, rel=1e-12)


# ---------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("values, expected", [
    ([-5.0, 1.0], 5.0),
    ([1.0, -5.0], 5.0),
    ([3.0, -2.0], 3.0),
    ([-2.0, 3.0], 3.0),
    ([0.4e-3], 0.4e-3),
])
def test_worst(values, expected):
    assert offset.worst(values) == expected


# ---------------------------------------------------------------------------
# Half-clock residue
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("first", [1.3e-3, -1.3e-3])
def test_residue_of_a_square_on_an_offset(first):
    samples = 0.4e-3 + first * (-1.0) ** np.arange(64)
    assert offset.chopper_residue(samples) == pytest.approx(1.3e-3, rel=1e-12)


def test_residue_ignores_a_tone_on_whole_cycles():
    index = np.arange(64)
    samples = 0.1 * np.sin(2 * np.pi * index / 32) + 2e-3 * (-1.0) ** index
    assert offset.chopper_residue(samples) == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("samples, message", [
    ([1.0, 2.0, 3.0], "even count"),
    ([], "even count"),
    ([1.0, math.nan], "NaN or inf"),
    ([[1.0, 2.0]], "one-dimensional"),
    (["a", "b"], "not numeric"),
])
def test_residue_refuses(samples, message):
    with pytest.raises(ValueError, match=message):
        offset.chopper_residue(samples)


# ---------------------------------------------------------------------------
# Refused input
# ---------------------------------------------------------------------------
def test_record_shorter_than_window():
    times = np.linspace(0.0, 0.99 * WINDOW, 64)
    with pytest.raises(ValueError, match="shorter than"):
        offset.output_offset(times, np.zeros(64), CHOPPER_PERIOD)


@pytest.mark.parametrize("times, values, message", [
    ([0.0, 2e-3, 1e-3], [0.0, 0.0, 0.0], "strictly increasing"),
    ([0.0, 1e-3, 1e-3], [0.0, 0.0, 0.0], "strictly increasing"),
    ([0.0, 1e-3], [0.0, 0.0, 0.0], "2 points and values 3"),
    ([0.0, 1e-3], [0.0, math.nan], "NaN or inf"),
    ([0.0, math.nan], [0.0, 0.0], "NaN or inf"),
    ([], [], "holds 0 points"),
    ([0.0, 1e-3], ["0", "V(out)"], "not numeric"),
])
def test_garbled_records(times, values, message):
    with pytest.raises(ValueError, match=message):
        offset.output_offset(times, values, CHOPPER_PERIOD)


def test_bad_window():
    times = np.linspace(0.0, 1e-3, 129)
    with pytest.raises(ValueError, match="chopper period"):
        offset.output_offset(times, np.zeros(129), 0.0)
    with pytest.raises(ValueError, match="whole number"):
        offset.output_offset(times, np.zeros(129), CHOPPER_PERIOD, periods=2.5)


@pytest.mark.parametrize("values, message", [
    ([], "no values"),
    ([1.0, math.nan], "NaN"),
    ([1.0, None], "not numeric"),
])
def test_worst_refuses(values, message):
    with pytest.raises(ValueError, match=message):
        offset.worst(values)


def test_window_mean_keeps_the_sign():
    times = np.linspace(0.0, 1e-3, 1001)
    assert offset.window_mean(times, np.full(1001, -2e-3), 15.625e-6) == pytest.approx(-2e-3, rel=1e-12, abs=0)
    assert offset.window_mean(times, np.full(1001, 2e-3), 15.625e-6) == pytest.approx(2e-3, rel=1e-12, abs=0)

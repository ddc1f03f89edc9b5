# ---------------------------------------------------------------------------
# test_clocks.py   Counting clock faults in filter records
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from lpf import clocks

PERIOD  = 7.8125e-6
VDD     = 1.8
EDGE    = 2e-9
BREAK   = 3e-9
RELEASE = 8.5 * PERIOD + 40e-9


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------
def wave(times, rises, falls, start_high=False):
    """Rail-to-rail line with 2 ns ramps at the given edges."""
    edges = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    level = np.full(times.size, VDD if start_high else 0.0)
    for instant, sign in edges:
        ramp = np.clip((times - instant) / EDGE, 0, 1) * VDD
        level = level + sign * ramp
    return level


def clean_edges(periods):
    """Chopper toggles one period apart from release, cha first, with a break."""
    toggles = RELEASE + PERIOD * np.arange(1, periods + 1)
    cha_falls = list(toggles[0::2])
    chb_rises = list(toggles[0::2] + BREAK)
    chb_falls = list(toggles[1::2])
    cha_rises = list(toggles[1::2] + BREAK)
    return cha_rises, cha_falls, chb_rises, chb_falls


def record(periods=40, reset_pulse=None, slip=None, runt=None):
    times = np.linspace(0, RELEASE + (periods + 0.5) * PERIOD, 400000)
    cha_rises, cha_falls, chb_rises, chb_falls = clean_edges(periods)
    if slip is not None:
        # cha stays one extra period: its fall and the next chb state move on
        cha_falls[slip] += PERIOD
        chb_rises[slip] += PERIOD
    if runt is not None:
        cha_rises.append(cha_falls[runt] + 20e-9)
        cha_falls.append(cha_falls[runt] + 35e-9)
        cha_falls.sort()
        cha_rises.sort()
    reset_rises = [] if reset_pulse is None else [reset_pulse]
    reset_falls = [RELEASE] + ([] if reset_pulse is None else [reset_pulse + PERIOD])
    reset = wave(times, reset_rises, reset_falls, start_high=True)
    cha = wave(times, cha_rises, cha_falls, start_high=True)
    chb = wave(times, chb_rises, chb_falls)
    return times, reset, cha, chb


def count(times, reset, cha, chb, **options):
    return clocks.count_faults(times, reset, cha, chb, PERIOD, VDD / 2, **options)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_clean_record_reads_zero():
    faults = count(*record())
    assert faults.total == 0
    assert faults == (0, 0)


def test_slip_then_reset_pulse_reads_two():
    faults = count(*record(slip=4, reset_pulse=RELEASE + 30.3 * PERIOD))
    assert faults.reset_pulses == 1
    assert faults.chopper_states == 1
    assert faults.total == 2


def test_reset_pulse_then_slip_reads_two():
    faults = count(*record(slip=14, reset_pulse=RELEASE + 6.3 * PERIOD))
    assert (faults.reset_pulses, faults.chopper_states, faults.total) == (1, 1, 2)


def test_runt_state_counts():
    # a 15 ns runt splits one cha low time into three states
    faults = count(*record(runt=3))
    assert faults.chopper_states == 1
    assert faults.reset_pulses == 0


def test_state_stuck_to_the_end_counts():
    times, reset, cha, chb = record()
    last = times > RELEASE + 20.5 * PERIOD
    stuck = cha.copy()
    stuck[last] = VDD
    chb_low = chb.copy()
    chb_low[last] = 0
    assert count(times, reset, stuck, chb_low).chopper_states == 1


def test_frozen_chopper_is_not_judged():
    # chop_off high from 10.2 to 16.5 periods, state A held until the toggle at 17
    times, reset, cha, chb = record()
    held = (times > RELEASE + 10.2 * PERIOD) & (times < RELEASE + 17 * PERIOD + BREAK)
    held_cha = np.where(held & (times < RELEASE + 17 * PERIOD), VDD, cha)
    held_chb = np.where(held, 0.0, chb)
    chop_off = np.where((times > RELEASE + 10.2 * PERIOD) & (times < RELEASE + 16.5 * PERIOD), VDD, 0.0)
    assert count(times, reset, held_cha, held_chb, chop_off=chop_off).total == 0
    assert count(times, reset, held_cha, held_chb).chopper_states > 0


def test_half_period_state_counts():
    times, reset, cha, chb = record()
    # chb falls half a period early, cha rises with it
    cha_rises, cha_falls, chb_rises, chb_falls = clean_edges(40)
    chb_falls[5] -= PERIOD / 2
    cha_rises[5] -= PERIOD / 2
    cha = wave(times, cha_rises, cha_falls, start_high=True)
    chb = wave(times, chb_rises, chb_falls)
    assert count(times, reset, cha, chb).chopper_states == 2


# ---------------------------------------------------------------------------
# Bad records
# ---------------------------------------------------------------------------
def test_missing_column_fails():
    times, reset, cha, chb = record(periods=4)
    with pytest.raises(ValueError, match="chb holds"):
        count(times, reset, cha, chb[:-10])


def test_garbled_column_fails():
    times, reset, cha, chb = record(periods=4)
    cha = cha.astype(object)
    cha[100] = "x"
    with pytest.raises(ValueError, match="cha is not numeric"):
        count(times, reset, cha, chb)


def test_nan_column_fails():
    times, reset, cha, chb = record(periods=4)
    reset[7] = np.nan
    with pytest.raises(ValueError, match="reset holds NaN"):
        count(times, reset, cha, chb)


def test_reset_never_released_fails():
    times, reset, cha, chb = record(periods=4)
    with pytest.raises(ValueError, match="never released"):
        count(times, np.full(times.size, VDD), cha, chb)


def test_times_out_of_order_fail():
    times, reset, cha, chb = record(periods=4)
    times = times.copy()
    times[50] = times[49]
    with pytest.raises(ValueError, match="strictly increasing"):
        count(times, reset, cha, chb)

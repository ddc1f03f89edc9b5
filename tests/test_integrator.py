# ---------------------------------------------------------------------------
# test_integrator.py   Gain, transfer step and unit ratio
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from lpf import integrator

UNIT = "sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65"


def settle(start, final, count, offset, ripple):
    """A lossy integrator's samples with an offset and a chopper ripple."""
    k = np.arange(count)
    return final + (start - final) * 0.85 ** k + offset + ripple * (-1) ** k


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------
def test_known_gain_with_offset_and_ripple():
    ratio = 23 / 16
    out_a = settle(0.0, ratio * 0.2, 160, 3e-3, 1e-4)
    out_b = settle(ratio * 0.2, -ratio * 0.2, 160, 3e-3, 1e-4)
    gain = integrator.two_level_gain(out_a, np.full(160, 0.2), out_b, np.full(160, -0.2), 16)
    assert gain == pytest.approx(ratio, rel=1e-5)


def test_levels_in_either_order():
    out_a = settle(0.0, 0.5, 160, 0.0, 0.0)
    out_b = settle(0.5, -0.3, 160, 0.0, 0.0)
    forward = integrator.two_level_gain(out_a, np.full(160, 0.25), out_b, np.full(160, -0.15), 8)
    backward = integrator.two_level_gain(out_b, np.full(160, -0.15), out_a, np.full(160, 0.25), 8)
    assert forward == pytest.approx(2.0, rel=1e-6) and backward == pytest.approx(2.0, rel=1e-6)


def test_halved_step_reads_half():
    out_a = settle(0.0, 0.1, 160, 0.0, 0.0)
    out_b = settle(0.1, -0.1, 160, 0.0, 0.0)
    assert integrator.two_level_gain(out_a, np.full(160, 0.2), out_b, np.full(160, -0.2), 8) == pytest.approx(0.5)


def test_odd_average_fails():
    with pytest.raises(integrator.IntegratorError, match="even count"):
        integrator.level(np.zeros(10), 3)


def test_short_record_fails():
    with pytest.raises(integrator.IntegratorError, match="fewer than"):
        integrator.level(np.zeros(4), 8)


def test_nan_fails():
    with pytest.raises(integrator.IntegratorError, match="NaN"):
        integrator.level(np.array([0.0, np.nan, 0.0, 0.0]), 4)


def test_equal_levels_fail():
    with pytest.raises(integrator.IntegratorError, match="equal"):
        integrator.two_level_gain(np.zeros(8), np.ones(8), np.zeros(8), np.ones(8), 4)


# ---------------------------------------------------------------------------
# Units from a netlist
# ---------------------------------------------------------------------------
def netlist(from4, own):
    lines = [f"X{k} from4_top_{'pn'[k % 2]} from4_bottom_{'pn'[k % 2]} {UNIT}" for k in range(from4)]
    lines += [f"X{100 + k} self_top_{'pn'[k % 2]} self_bottom_{'pn'[k % 2]} {UNIT}" for k in range(own)]
    lines += ["X900 vss vss " + UNIT, "X901 sump outp " + UNIT]
    return "\n".join(lines)


def test_integrating_units_by_their_nets():
    lines = [f"X{k} sum{'pn'[k % 2]} out{'pn'[k % 2]} {UNIT}" for k in range(20)]
    lines += [f"X{100 + k} from1_top_{'pn'[k % 2]} from1_bottom_{'pn'[k % 2]} {UNIT}" for k in range(4)]
    lines += ["X900 cmc outp " + UNIT, "X901 vss vss " + UNIT]
    assert integrator.unit_ratio("\n".join(lines), "from1", "integrate") == pytest.approx(4 / 20)


def test_ratio_counts_units_of_both_sides():
    assert integrator.unit_ratio(netlist(46, 32), "from4", "self") == pytest.approx(46 / 32)
    assert integrator.unit_ratio(netlist(46, 32), "self", "from4") == pytest.approx(32 / 46)


def test_missing_array_fails():
    with pytest.raises(integrator.IntegratorError, match="no unit of self"):
        integrator.unit_ratio(netlist(46, 0), "from4", "self")


def test_unit_without_size_fails():
    with pytest.raises(integrator.IntegratorError, match="no W and L"):
        integrator.unit_area("X1 self_top_p self_bottom_p sky130_fd_pr__cap_mim_m3_1 W=15.65", "self")


# ---------------------------------------------------------------------------
# Transfer step
# ---------------------------------------------------------------------------
def ramp(step, source, start, drift, ripple):
    """A lossless integrator's samples: one before the first transfer, then one after each."""
    source = np.asarray(source, dtype=float)
    k = np.arange(source.size)
    return np.concatenate([[start], start + np.cumsum(step * source + drift + ripple * (-1) ** k)])


def test_known_step_with_drift_and_ripple():
    ratio = 28 / 249
    up = np.full(12, 0.2)
    down = np.full(12, -0.2)
    out_a = ramp(ratio, up, 0.0, 2e-4, 3e-4)
    out_b = ramp(ratio, down, out_a[-1], 2e-4, 3e-4)
    assert integrator.step_gain(out_a, up, out_b, down, 8) == pytest.approx(ratio, rel=1e-9)


def test_step_sign_and_scale():
    up, down = np.full(10, 0.1), np.full(10, -0.1)
    inverted = integrator.step_gain(ramp(-0.12, up, 0, 0, 0), up, ramp(-0.12, down, 0, 0, 0), down, 4)
    assert inverted == pytest.approx(-0.12)
    halved = integrator.step_gain(ramp(0.12, up, 0, 0, 0), 2 * up, ramp(0.12, down, 0, 0, 0), 2 * down, 4)
    assert halved == pytest.approx(0.06)


def test_output_not_one_longer_fails():
    up = np.full(10, 0.1)
    with pytest.raises(integrator.IntegratorError, match="not one more"):
        integrator.step_gain(ramp(0.1, up, 0, 0, 0)[1:], up, ramp(0.1, -up, 0, 0, 0), -up, 4)


def test_empty_record_fails():
    with pytest.raises(integrator.IntegratorError):
        integrator.step_gain(np.zeros(1), np.zeros(0), np.zeros(1), np.zeros(0), 4)


def test_garbled_step_fails():
    up = np.full(10, 0.1)
    broken = ramp(0.1, up, 0, 0, 0)
    broken[-2] = np.nan
    with pytest.raises(integrator.IntegratorError, match="NaN"):
        integrator.step_gain(broken, up, ramp(0.1, -up, 0, 0, 0), -up, 4)

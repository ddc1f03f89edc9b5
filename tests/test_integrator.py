# ---------------------------------------------------------------------------
# test_integrator.py   Two-level gain and unit ratio of lpf_int5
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


def test_ratio_counts_units_of_both_sides():
    assert integrator.unit_ratio(netlist(46, 32), "from4", "self") == pytest.approx(46 / 32)
    assert integrator.unit_ratio(netlist(46, 32), "self", "from4") == pytest.approx(32 / 46)


def test_missing_array_fails():
    with pytest.raises(integrator.IntegratorError, match="no unit of self"):
        integrator.unit_ratio(netlist(46, 0), "from4", "self")


def test_unit_without_size_fails():
    with pytest.raises(integrator.IntegratorError, match="no W and L"):
        integrator.unit_area("X1 self_top_p self_bottom_p sky130_fd_pr__cap_mim_m3_1 W=15.65", "self")

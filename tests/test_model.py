# ---------------------------------------------------------------------------
# test_model.py   Model measurements, parameter file and Icarus runs
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from lpf import budget, ladder, model, netlist, noise

RATE  = ladder.CLOCK
CELLS = Path(__file__).resolve().parent.parent / "cells"


def committed_coefficients():
    text = "\n".join((CELLS / f"lpf_caps{k}.spice").read_text() for k in range(1, 6))
    return netlist.coefficients(netlist.read_arrays(text))


def wiring_text(**changes):
    texts = []
    for name in ["lpf_top"] + [f"lpf_int{k}" for k in range(1, 6)] + [f"lpf_caps{k}" for k in range(1, 6)]:
        text = (CELLS / f"{name}.spice").read_text()
        for old, new in changes.get(name, []):
            assert re.search(old, text, re.M), old
            text = re.sub(old, new, text, flags=re.M)
        texts.append(text)
    return "\n".join(texts)


# ---------------------------------------------------------------------------
# In-band noise of a record
# ---------------------------------------------------------------------------
def test_white_record():
    generator = np.random.default_rng(5)
    record = 1e-4 * generator.standard_normal(65536)
    expected = math.sqrt(1e-8 * 2 * (3400.0 - 300.0) / RATE)
    assert model.inband_noise(record) == pytest.approx(expected, rel=0.03)
    assert model.inband_noise(2 * record) == pytest.approx(2 * model.inband_noise(record), rel=1e-9)


def test_tones_inside_and_outside():
    n = np.arange(65536)
    inside = 1e-3 * np.sin(2 * np.pi * 1000.0 * n / RATE)
    outside = 1e-3 * np.sin(2 * np.pi * 8000.0 * n / RATE) + 5e-3
    assert model.inband_noise(inside) == pytest.approx(1e-3 / math.sqrt(2), rel=0.01)
    assert model.inband_noise(outside) < 1e-3 * 1e-3


@pytest.mark.parametrize("record, low, high, message", [
    (np.zeros(100), 300.0, 3400.0, "at least"),
    (np.full(8192, np.nan), 300.0, 3400.0, "NaN"),
    (np.zeros(8192), 3400.0, 300.0, "not inside"),
    (np.zeros(8192), 300.0, 70e3, "not inside"),
    (np.zeros((2, 8192)), 300.0, 3400.0, "one row"),
])
def test_noise_record_refused(record, low, high, message):
    with pytest.raises(ValueError, match=message):
        model.inband_noise(record, low=low, high=high)


# ---------------------------------------------------------------------------
# Tone measurement
# ---------------------------------------------------------------------------
def test_tone_gains_of_the_ladder():
    coefficients = committed_coefficients()
    n = np.arange(256)
    source = 0.1 * np.sin(2 * np.pi * 1000.0 * n / RATE) + 0.03 * np.sin(2 * np.pi * 8000.0 * n / RATE)
    output = ladder.simulate(coefficients, source)[:, 4]
    gains = model.tone_gains(output, {1: 0.1, 8: 0.03}, 1000.0, 8, coefficients)
    expected = np.abs(ladder.response(coefficients, [1000.0, 8000.0])[:, 4])
    assert gains[1] == pytest.approx(expected[0], rel=1e-6)
    assert gains[8] == pytest.approx(expected[1], rel=1e-6)
    assert -20 * math.log10(gains[8]) > 35


def test_tone_gains_refused():
    coefficients = committed_coefficients()
    with pytest.raises(ValueError, match="shorter"):
        model.tone_gains(np.zeros(100), {1: 0.1}, 1000.0, 1, coefficients)
    with pytest.raises(ValueError, match="positive"):
        model.tone_gains(np.zeros(256), {1: 0.0}, 1000.0, 1, coefficients)


def test_chebyshev_against_its_polynomial():
    x = np.array([0.0, 0.3, 0.7, 1.0, 8000.0 / 3400.0])
    polynomial = 16 * x ** 5 - 20 * x ** 3 + 5 * x
    epsilon = 10 ** 0.01 - 1
    expected = 1 / np.sqrt(1 + epsilon * polynomial ** 2)
    assert ladder.chebyshev_gain(x * 3400.0) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ValueError):
        ladder.chebyshev_gain([-1.0])


# ---------------------------------------------------------------------------
# Amplifier transfer
# ---------------------------------------------------------------------------
def tanh_transfer(shift, low, high, gain=2000.0):
    inputs = np.linspace(-2e-3, 2e-3, 801)
    x = gain * (inputs - shift)
    return inputs, np.where(x < 0, low * np.tanh(x / low), high * np.tanh(x / high))


def test_amplifier_limits():
    swing, offset = model.amplifier_limits(*tanh_transfer(1e-4, 1.2, 1.2))
    assert offset == pytest.approx(1e-4, abs=1e-8)
    # slope falls to a tenth where sech^2 = 0.1, so tanh = sqrt(0.9)
    assert swing == pytest.approx(1.2 * math.sqrt(0.9), rel=0.01)


@pytest.mark.parametrize("low, high", [(0.8, 1.2), (1.2, 0.8)])
def test_amplifier_limits_takes_the_smaller_side(low, high):
    swing, _ = model.amplifier_limits(*tanh_transfer(0.0, low, high))
    assert swing == pytest.approx(0.8 * math.sqrt(0.9), rel=0.01)


def test_amplifier_limits_refused():
    inputs, outputs = tanh_transfer(0.0, 1.2, 1.2)
    with pytest.raises(ValueError, match="inverted"):
        model.amplifier_limits(inputs, -outputs)
    with pytest.raises(ValueError, match="crosses zero 0"):
        model.amplifier_limits(inputs, outputs + 5.0)
    with pytest.raises(ValueError, match="saturate"):
        model.amplifier_limits(inputs, 100.0 * inputs)
    with pytest.raises(ValueError, match="NaN"):
        model.amplifier_limits(inputs, np.where(inputs > 0, np.nan, outputs))


def test_flicker_coefficient():
    frequency = np.logspace(1, 6, 101)
    assert model.flicker_coefficient(frequency, 3e-12 / frequency) == pytest.approx(3e-12, rel=1e-12)
    with pytest.raises(ValueError, match="fewer"):
        model.flicker_coefficient([1.0, 2.0], [1.0, 1.0])


# ---------------------------------------------------------------------------
# Branch signs from the wiring
# ---------------------------------------------------------------------------
def test_wiring_gives_the_ladder_signs():
    signs = netlist.read_wiring(wiring_text())
    assert signs == {key: (1 if value > 0 else -1) for key, value in ladder.SIGNS.items()}


def test_termination_without_crossing():
    signs = netlist.read_wiring(wiring_text(lpf_int1=[(r"^Xself_sample_p(\s+)outn", r"Xself_sample_p\1outp"),
                                                      (r"^Xself_sample_n(\s+)outp", r"Xself_sample_n\1outn")]))
    assert signs[(1, 1)] == +1
    assert signs[(1, 2)] == -1


def test_one_side_crossed_cancels():
    signs = netlist.read_wiring(wiring_text(lpf_int4=[(r"^Xfrom3_sample_n(\s+)v3n", r"Xfrom3_sample_n\1v3p")]))
    assert signs[(4, 3)] == 0


def test_dump_into_the_other_summing_node():
    signs = netlist.read_wiring(wiring_text(lpf_int3=[(r"^(XMfrom2_dump_p\s+from2_top_p\s+\S+\s+)sump", r"\1sumn"),
                                                      (r"^(XMfrom2_dump_n\s+from2_top_n\s+\S+\s+)sumn", r"\1sump")]))
    assert signs[(3, 2)] == -1


def test_wiring_refused():
    with pytest.raises(netlist.NetlistError, match="lpf_top"):
        netlist.read_wiring((CELLS / "lpf_int1.spice").read_text())
    with pytest.raises(netlist.NetlistError, match="reaches"):
        netlist.read_wiring(wiring_text(lpf_int2=[(r"^Xfrom1_sample_p.*$", "")]))


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
def test_parameter_round_trip(tmp_path):
    parameters = model.ideal(committed_coefficients(), gain_3=2345.6, ktc_5=1.25e-11, offset_2=-3e-4)
    model.write_parameters(tmp_path / "a.parameters", parameters)
    assert model.read_parameters(tmp_path / "a.parameters") == parameters


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("gain_3 ", "gain_3x "), "unknown"),
    (lambda text: re.sub(r"(?m)^ktc_5 .*\n", "", text), "has no ktc_5"),
    (lambda text: re.sub(r"(?m)^(ktc_5\s+)\S+", r"\g<1>1.0e-1O", text), "not a number"),
    (lambda text: re.sub(r"(?m)^(ktc_5\s+)\S+", r"\1nan", text), "nan"),
    (lambda text: text + "gain_1 5\n", "twice"),
    (lambda text: re.sub(r"(?m)^(swing_1\s+\S+)", r"\1 volts", text), "not 'name value'"),
])
def test_parameter_file_refused(tmp_path, edit, message):
    path = tmp_path / "a.parameters"
    model.write_parameters(path, model.ideal(committed_coefficients()))
    path.write_text(edit(path.read_text()))
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(path)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.read_parameters(tmp_path / "none.parameters")


# ---------------------------------------------------------------------------
# The model in Icarus
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, model.compile_model(folder)


def test_ideal_model_is_the_ladder(icarus):
    folder, binary = icarus
    coefficients = committed_coefficients()
    tones = [(1000.0, 0.1, 0.0), (8000.0, 0.1, 30.0)]
    samples = model.run(folder, model.ideal(coefficients), tones, 300, binary=binary)
    n = np.arange(300)
    source = 0.1 * np.sin(2 * np.pi * 1000.0 * n / RATE) + 0.1 * np.sin(2 * np.pi * 8000.0 * n / RATE + np.pi / 6)
    assert samples == pytest.approx(ladder.simulate(coefficients, source)[:, 4], abs=1e-12)


def test_finite_gain_and_swing(icarus):
    folder, binary = icarus
    coefficients = committed_coefficients()
    dc = [(0.0, 0.4, 90.0)]
    ideal = model.run(folder, model.ideal(coefficients), dc, 3000, binary=binary)[-1]
    errors = []
    for gain in (1000.0, 2000.0):
        finite = model.run(folder, model.ideal(coefficients, **{f"gain_{k}": gain for k in range(1, 6)}), dc, 3000,
                           binary=binary)[-1]
        errors.append(1 - finite / ideal)
    assert ideal == pytest.approx(0.4 * abs(ladder.response(coefficients, [1e-9])[0, 4]), rel=1e-9)

    # The DC error goes as one over the gain, 5.7e-3 at a gain of 1000.
    assert 4e-3 < errors[0] < 8e-3
    assert errors[0] / errors[1] == pytest.approx(2.0, rel=0.02)
    clipped = model.run(folder, model.ideal(coefficients, swing_5=0.25), dc, 3000, binary=binary)
    assert np.max(np.abs(clipped)) == pytest.approx(0.25, rel=1e-12)


def test_offset_frozen_and_chopped(icarus):
    folder, binary = icarus
    coefficients = committed_coefficients()
    parameters = model.ideal(coefficients, offset_1=1e-3, parasitic_1=0.01)
    frozen = model.run(folder, parameters, [], 4000, chop_mode=True, binary=binary)
    chopped = model.run(folder, parameters, [], 4000, binary=binary)
    expected = ladder.offset_gain(coefficients, 1) * 1e-3
    assert frozen[-1] == pytest.approx(expected, rel=1e-4)
    assert abs(np.mean(chopped[-1024:])) < 0.01 * abs(expected)
    off = model.run(folder, dict(parameters, use_offsets=0.0), [], 100, chop_mode=True, binary=binary)
    assert np.all(off == 0.0)


def test_sampled_noise_against_the_budget(icarus):
    # int2 transfers in ph2, where the budget's weight is exact
    folder, binary = icarus
    coefficients = committed_coefficients()
    parameters = model.ideal(coefficients, ktc_2=1e-10)
    samples = model.run(folder, parameters, [], 33792, seed=11, binary=binary)
    weights = ladder.charge_gains(coefficients, budget.GRID)[:, 1]
    expected = noise.inband_power(1e-10, weights, budget.GRID, RATE, budget.LOW, budget.HIGH)
    assert model.inband_noise(samples[1024:]) ** 2 == pytest.approx(expected, rel=0.08)
    again = model.run(folder, parameters, [], 2048, seed=11, binary=binary)
    assert np.array_equal(again, samples[:2048])
    assert not np.array_equal(model.run(folder, parameters, [], 2048, seed=12, binary=binary), again)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^gain_4 .*\n", "", text), "has no gain_4"),
    (lambda text: re.sub(r"(?m)^(gain_4\s+)\S+", r"\1fast", text), "not 'name value'"),
    (lambda text: re.sub(r"(?m)^(gain_4\s+)\S+", r"\1-5", text), "not positive"),
    (lambda text: text + "bogus_1 1\n", "unknown parameter"),
])
def test_model_refuses_a_bad_file(icarus, edit, message):
    folder, binary = icarus
    path = folder / "bad.parameters"
    model.write_parameters(path, model.ideal(committed_coefficients()))
    path.write_text(edit(path.read_text()))
    model.write_stimulus(folder / "bad.stimulus", [])
    done = model.subprocess.run(["vvp", "-n", str(binary), "+parameters=bad.parameters", "+stimulus=bad.stimulus",
                                 "+record=bad.record", "+periods=10"], cwd=folder, capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_run_fails_without_a_record(icarus):
    folder, binary = icarus
    with pytest.raises(model.ModelError, match="failed"):
        model.run(folder, model.ideal(committed_coefficients()), [], 0, binary=binary)

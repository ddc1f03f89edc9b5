# ---------------------------------------------------------------------------
# model.py   Parameters, runs and figures of the real-number model
# ---------------------------------------------------------------------------
import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lpf import bench, budget, capacitors, ladder, netlist, spectrum

ROOT     = Path(__file__).resolve().parent.parent
SOURCES  = (ROOT / "model" / "lpf_model.sv", ROOT / "model" / "lpf_model_bench.sv")
WIRING   = ["cells/lpf_top.spice"] + [f"cells/lpf_int{k}.spice" for k in range(1, 6)]

QUANTITIES = ("parasitic", "gain", "swing", "offset", "flicker", "cascode", "ktc", "transfer_noise", "hold_noise")
SWITCHES   = ("use_offsets", "use_flicker", "use_noise")

# Sweep of the open-loop OTA, and the gain drop that marks its swing limit
SWEEP       = 5e-3          # V, differential input each way, coarse
COARSE_STEP = 2.5e-4        # V
FINE_SPAN   = 1e-3          # V each way about the balance
STEP        = 2e-5          # V
COLLAPSE = 0.1              # incremental gain over its value at balance

# Two-tone stimulus of the twotone bench, 0.1 V peak each from release
TONE_PEAK    = 0.1
TONE_PERIODS = 256

# Passband, every multiple of 50 Hz to 3.4 kHz at once
PASSBAND_STEP   = 50.0
PASSBAND_PEAK   = 5e-3
PASSBAND_SETTLE = 1024

# Noise records, fixed seeds and lengths
NOISE_SEEDS   = (101, 102, 103, 104)
NOISE_PERIODS = 32768
NOISE_SETTLE  = 1024
SEGMENT       = 4096
FULL_SCALE    = 0.495       # Vrms


class ModelError(bench.BenchError):
    pass


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
def branch_key(target, source):
    return f"branch_{target}_{0 if source == 'in' else source}"


def keys():
    """Every key of a parameter file, in the order that it is written."""
    return ([branch_key(*key) for key in ladder.SIGNS]
            + [f"{name}_{k}" for name in QUANTITIES for k in range(1, 6)]
            + list(SWITCHES))


def write_parameters(path, parameters, heading=()):
    missing = [key for key in keys() if key not in parameters]
    extra = [key for key in parameters if key not in keys()]
    if missing or extra:
        raise ModelError(f"parameters missing {missing} or unknown {extra}")
    lines = ["# lpf_model parameters, written by lpf/model.py"] + [f"# {line}" for line in heading]
    for key in keys():
        value = float(parameters[key])
        if not math.isfinite(value):
            raise ModelError(f"parameter {key} is {value}")
        lines.append(f"{key:<20} {value:.17e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} does not exist")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path} line {number} is not 'name value': {line!r}")
        key, text = words
        if key not in keys():
            raise ModelError(f"{path} line {number}: unknown parameter {key}")
        if key in found:
            raise ModelError(f"{path} line {number}: {key} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path} line {number}: {key} is {value}")
        found[key] = value
    missing = [key for key in keys() if key not in found]
    if missing:
        raise ModelError(f"{path} has no {', '.join(missing)}")
    return found


def ideal(coefficients, **changes):
    """Parameters of an ideal ladder: infinite gain approximated, no swing
    limit, no offset or noise. Keyword arguments replace single values."""
    parameters = {branch_key(*key): coefficients.get(key, 0.0) for key in ladder.SIGNS}
    for k in range(1, 6):
        parameters.update({f"parasitic_{k}": 0.0, f"gain_{k}": 1e12, f"swing_{k}": 1e6, f"offset_{k}": 0.0,
                           f"flicker_{k}": 0.0, f"cascode_{k}": 0.0, f"ktc_{k}": 0.0,
                           f"transfer_noise_{k}": 0.0, f"hold_noise_{k}": 0.0})
    parameters.update({"use_offsets": 1.0, "use_flicker": 1.0, "use_noise": 1.0})
    parameters.update(changes)
    return parameters


# ---------------------------------------------------------------------------
# Runs in Icarus
# ---------------------------------------------------------------------------
def compile_model(folder):
    binary = Path(folder) / "lpf_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"iverilog failed on the model: {done.stdout}{done.stderr}")
    return binary


def write_stimulus(path, tones):
    lines = ["# hertz, volts peak, degrees"] + [f"{hertz:.9e} {volts:.9e} {degrees:.9e}" for hertz, volts, degrees in tones]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path, count):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written; the model did not finish")
    try:
        values = np.array([float(line) for line in path.read_text().split()])
    except ValueError as error:
        raise ModelError(f"{path} has an unreadable value: {error}") from None
    if values.size != count:
        raise ModelError(f"{path} holds {values.size} samples, expected {count}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path} holds NaN or inf")
    return values


def run(folder, parameters, tones, periods, seed=1, chop_mode=False, name="run", binary=None):
    """Output samples a sixteenth of a period before each of `periods` rising
    edges after release, for the given tones (hertz, volts peak, degrees)."""
    folder = Path(folder)
    binary = binary or compile_model(folder)
    write_parameters(folder / f"{name}.parameters", parameters)
    write_stimulus(folder / f"{name}.stimulus", tones)
    record = folder / f"{name}.record"
    record.unlink(missing_ok=True)
    command = ["vvp", "-n", str(binary), f"+parameters={name}.parameters", f"+seed={int(seed)}",
               f"+stimulus={name}.stimulus", f"+record={name}.record", f"+periods={int(periods)}",
               f"+chop_mode={int(bool(chop_mode))}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "ERROR" in done.stdout + done.stderr:
        raise ModelError(f"the model failed in {name}; see {log}")
    return read_record(record, periods)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def tone_gains(samples, inputs, frequency, harmonics, coefficients, window=TONE_PERIODS):
    """Output over input amplitude at each harmonic of frequency, from
    the last window samples, fitting the ladder's own modes beside the tones."""
    record = np.asarray(samples, dtype=float)
    if record.size < window:
        raise ValueError(f"record of {record.size} samples is shorter than the window of {window}")
    modes = [pole for pole in ladder.poles(coefficients) if pole.imag >= 0]
    fit = spectrum.fit_tones(record[-window:], ladder.CLOCK, frequency, harmonics, modes)
    result = {}
    for k, volts in inputs.items():
        if not volts > 0:
            raise ValueError(f"input amplitude at harmonic {k} must be positive, got {volts}")
        result[k] = abs(fit.amplitudes[k]) / volts
    return result


def inband_noise(record, rate=ladder.CLOCK, low=budget.LOW, high=budget.HIGH, segment=SEGMENT):
    """RMS of a sampled record between low and high, from a Hann-windowed
    average periodogram with half-overlapping segments."""
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or values.size < segment:
        raise ValueError(f"record must be one row of at least {segment} samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds NaN or inf")
    if not 0 <= low < high <= rate / 2:
        raise ValueError(f"band {low} Hz to {high} Hz is not inside 0 to {rate / 2} Hz")
    window = np.hanning(segment)
    starts = range(0, values.size - segment + 1, segment // 2)
    density = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        piece = (piece - piece.mean()) * window
        density += np.abs(np.fft.rfft(piece)) ** 2
    density *= 2 / (rate * np.sum(window ** 2) * len(starts))
    frequencies = np.fft.rfftfreq(segment, 1 / rate)
    inside = (frequencies >= low) & (frequencies <= high)
    return float(np.sqrt(np.sum(density[inside]) * rate / segment))


# ---------------------------------------------------------------------------
# Block runs at the corner
# ---------------------------------------------------------------------------
AMPLIFIER_DECK = """* lpf_ota open loop at {corner}, {analysis}
.include {header}
.include {netlist}

Vdd      vdd    0  {{vdd}}
Xbias    vbp vbpc vbn vbnc vcmc vcmc vcmi vcmo vdd 0 lpf_bias

* chopper held in state A
Vcha     cha    0  {{vdd}}
Vcha_n   cha_n  0  0
Vchb     chb    0  0
Vchb_n   chb_n  0  {{vdd}}

* Differential input about vcmi, common mode held by a servo through
* 1 MH into 1 Ohm, closed at DC only.
Vdrive   drive  0  DC {level} AC 1
Edrive_p inp    vcmi drive 0  0.5
Edrive_n inn    vcmi drive 0 -0.5
Bcommon  common 0  V = 0.5 * (v(outp) + v(outn)) - v(vcmo)
Lcommon  common held 1e6
Rcommon  held   0  1
Bcmc     cmc    0  V = v(vbn) + 10 * v(held)
Xota     inp inn outp outn cmc vbp vbpc vbn vbnc cha cha_n chb chb_n vdd 0 lpf_ota

.control
set filetype=ascii
{analysis}
let output = v(outp) - v(outn)
write {name}.raw output
.endc
.end
"""


def simulate_amplifier(folder, header, netlist_path, corner="?"):
    """lpf_ota open loop: systematic input offset and swing limit from .dc
    sweeps of the differential input, a coarse one that finds the balance and
    a fine one about it, then the DC gain from .ac at 1 Hz at that offset."""
    folder = Path(folder)
    values = dict(corner=corner, header=header, netlist=netlist_path)
    coarse = _sweep(folder, "coarse", -SWEEP, SWEEP, COARSE_STEP, values)
    rough = balance_input(*coarse)
    swing, offset = amplifier_limits(*_sweep(folder, "fine", rough - FINE_SPAN, rough + FINE_SPAN, STEP, values))

    deck = folder / "amplifier_ac.sp"
    deck.write_text(AMPLIFIER_DECK.format(analysis="ac lin 1 1 1", name="gain", level=f"{offset:.9e}", **values))
    bench.ngspice(deck)
    gain = float(abs(bench.read_raw(folder / "gain.raw")["output"][0]))
    return gain, swing, offset


def _sweep(folder, name, start, stop, step, values):
    # Under ngspice's HSPICE behaviour each .dc point restarts with gmin
    # stepping, about 0.1 s a point, so the sweeps are kept short.
    deck = folder / f"amplifier_{name}.sp"
    deck.write_text(AMPLIFIER_DECK.format(analysis=f"dc Vdrive {start:.9e} {stop:.9e} {step:.9e}",
                                          name=name, level=0, **values))
    bench.ngspice(deck)
    transfer = bench.read_raw(folder / f"{name}.raw")
    inputs = next((transfer[key] for key in ("v(v-sweep)", "v-sweep") if key in transfer), None)
    if inputs is None:
        raise bench.BenchError(f"{name}.raw holds no sweep vector, only {sorted(transfer)}")
    return inputs.real, transfer["output"].real


def balance_input(inputs, outputs):
    """Input at which a rising transfer crosses zero output, interpolated."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 2 or not np.all(np.diff(inputs) > 0):
        raise ValueError("the transfer needs at least 2 points of rising input, one output each")
    if not np.all(np.isfinite(outputs)):
        raise ValueError("the transfer holds NaN or inf")
    below = outputs < 0
    crossings = np.flatnonzero(below[:-1] != below[1:])
    if crossings.size != 1:
        raise ValueError(f"the output crosses zero {crossings.size} times in the sweep, expected once")
    index = crossings[0]
    return float(np.interp(0.0, outputs[index:index + 2], inputs[index:index + 2]))


def amplifier_limits(inputs, outputs, collapse=COLLAPSE):
    """Swing and input offset from a DC transfer: the offset is the input of
    zero output, and the swing is the smaller output magnitude, either side,
    at which the incremental gain falls below collapse times its value there."""
    offset = balance_input(inputs, outputs)
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 5:
        raise ValueError("the transfer needs at least 5 points")
    slope = np.gradient(outputs, inputs)
    balance = float(np.interp(offset, inputs, slope))
    if not balance > 0:
        raise ValueError(f"the transfer falls through zero (slope {balance}), so its sign is inverted")
    index = int(np.searchsorted(inputs, offset))
    low = np.flatnonzero(slope[:index] < collapse * balance)
    high = np.flatnonzero(slope[index:] < collapse * balance)
    if low.size == 0 or high.size == 0:
        raise ValueError("the output does not saturate on both sides within the sweep")
    swing = min(abs(outputs[low[-1]]), abs(outputs[index + high[0]]))
    return float(swing), offset


def flicker_coefficient(frequency, density, low=100.0, high=10e3):
    """Median of density times frequency over low..high, in V^2."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 3:
        raise ValueError(f"fewer than 3 points between {low} Hz and {high} Hz")
    return float(np.median(np.asarray(density)[inside] * frequency[inside]))


def wiring_text(netlist_path):
    """lpf_top and the integrators from the project, then the arrays that
    this run simulates; the first definition of a cell counts."""
    return "\n".join([Path(path).read_text() for path in WIRING] + [Path(netlist_path).read_text()])


def coefficients_at(netlist_path):
    text = wiring_text(netlist_path)
    return netlist.coefficients(netlist.read_arrays(Path(netlist_path).read_text()), netlist.read_wiring(text))


def corner():
    """Header, netlist, corner name and kelvin of the signoff run."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_CORNER", "?"),
                float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    except KeyError as error:
        raise bench.BenchError(f"{error.args[0]} is not set; run the model through signoff") from None


def parameters_at(folder, noise_run=True, header=None, netlist_path=None):
    """Model parameters at the signoff run's corner, from block runs of
    lpf_ota and the arrays and wiring of the netlist. A bench without
    SIGNOFF_HEADER and SIGNOFF_NETLIST passes its own model header and a
    netlist that holds lpf_ota, lpf_bias and the five arrays."""
    if header and netlist_path and not noise_run:
        name, kelvin = os.environ.get("SIGNOFF_CORNER", "?"), None
    else:
        header, netlist_path, name, kelvin = corner()
    folder = Path(folder)
    arrays = netlist.read_arrays(Path(netlist_path).read_text())
    coefficients = coefficients_at(netlist_path)
    gain, swing, offset = simulate_amplifier(folder, header, netlist_path, name)

    parameters = {branch_key(*key): coefficients[key] for key in ladder.SIGNS}
    parameters.update({"use_offsets": 1.0, "use_flicker": 1.0, "use_noise": 1.0})
    if noise_run:
        amplifier = budget.ota(*budget.simulate(folder, header, netlist_path, name))
        sources = budget.sources(arrays, amplifier, kelvin)
        flicker = flicker_coefficient(amplifier.frequency, amplifier.groups["chopped"])
        cascode = flicker_coefficient(amplifier.frequency, amplifier.groups["cascode"])
    else:
        sources = {k: budget.Sources(0.0, 0.0, 0.0, 0.0, 0.0) for k in range(1, 6)}
        flicker = cascode = 0.0
        parameters.update({"use_flicker": 0.0, "use_noise": 0.0})
    # Summing-node wiring against C_I at the nominal MIM density, so that the
    # gain-only run and the full run give one gain
    capacitance = budget.farads(arrays, capacitors.unit_farads())
    for k in range(1, 6):
        parameters.update({
            f"parasitic_{k}":      budget.SUM_NODE / capacitance[k]["integrate"],
            f"gain_{k}":           gain,
            f"swing_{k}":          swing,
            f"offset_{k}":         offset,
            f"flicker_{k}":        flicker,
            f"cascode_{k}":        cascode,
            f"ktc_{k}":            sources[k].ktc,
            f"transfer_noise_{k}": sources[k].sampled,
            f"hold_noise_{k}":     sources[k].held,
        })
    return parameters, coefficients


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def quiet(parameters):
    return dict(parameters, use_offsets=0.0, use_flicker=0.0, use_noise=0.0)


def two_tone(folder, parameters, coefficients, binary=None):
    """Gain at 1 kHz and attenuation at 8 kHz in dB, on the twotone bench's
    stimulus, with offsets, flicker and noise off."""
    tones = [(1000.0, TONE_PEAK, 0.0), (8000.0, TONE_PEAK, 0.0)]
    samples = run(folder, quiet(parameters), tones, TONE_PERIODS, name="twotone", binary=binary)
    gains = tone_gains(samples, {1: TONE_PEAK, 8: TONE_PEAK}, 1000.0, 8, coefficients)
    return 20 * np.log10(gains[1]), -20 * np.log10(gains[8])


def output_noise(folder, parameters, binary=None, seeds=NOISE_SEEDS, periods=NOISE_PERIODS):
    """In-band output noise in Vrms, the power mean of one record a seed,
    with the input at zero and the first NOISE_SETTLE periods dropped."""
    binary = binary or compile_model(folder)

    # The records are independent, so their runs go side by side
    def record(seed):
        return run(folder, parameters, [], periods + NOISE_SETTLE, seed=seed, name=f"noise_{seed}", binary=binary)

    with ThreadPoolExecutor(max_workers=len(seeds)) as pool:
        records = list(pool.map(record, seeds))
    powers = [inband_noise(samples[NOISE_SETTLE:]) ** 2 for samples in records]
    return float(np.sqrt(np.mean(powers)))


def passband(folder, parameters, coefficients, binary=None, step=PASSBAND_STEP, edge=ladder.CUTOFF):
    """Frequencies and gains (dB) of every multiple of step up to edge, from
    one run with all of them at once, offsets, flicker and noise off."""
    count = int(round(edge / step))
    if count < 1 or abs(count * step - edge) > 1e-9 * edge:
        raise ValueError(f"{edge} Hz is not a whole multiple of {step} Hz")
    tones = [(k * step, PASSBAND_PEAK, 0.0) for k in range(1, count + 1)]
    window = 2 * int(round(ladder.CLOCK / step))
    samples = run(folder, quiet(parameters), tones, window + PASSBAND_SETTLE, name="passband", binary=binary)
    gains = tone_gains(samples, {k: PASSBAND_PEAK for k in range(1, count + 1)}, step, count, coefficients, window)
    frequencies = step * np.arange(1, count + 1)
    return frequencies, 20 * np.log10([gains[k] for k in range(1, count + 1)])


def gain_1k_db(folder, header=None, netlist_path=None):
    """The model's gain at 1 kHz at the signoff run's corner, for a bench
    that compares it with the transistors. Runs lpf_ota open loop in folder."""
    folder = Path(folder)
    parameters, coefficients = parameters_at(folder, noise_run=False, header=header, netlist_path=netlist_path)
    return two_tone(folder, parameters, coefficients)[0]

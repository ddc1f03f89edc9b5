# ---------------------------------------------------------------------------
# budget.py   OTA noise run and the ladder's sampled-data noise budget
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass

import numpy as np

from lpf import bench, capacitors, ladder, netlist, noise

LOW, HIGH = 300.0, 3400.0
CHOP      = ladder.CLOCK / 2
LOAD      = 10e-12          # per side, for the transconductance
SUM_NODE  = 0.2e-12         # wiring and OTA input per side
OUT_NODE  = 0.6e-12         # bottom plate of C_I and wiring per side
OUTPUT    = 2e-12           # next stage of the filter per side
GRID      = np.linspace(200.0, 4000.0, 381)

DECK = """* lpf_ota noise at {corner}
.include {header}
.include {netlist}

Vdd      vdd    0  {{vdd}}
Xbias    vbp vbpc vbn vbnc vcmc vcmc vcmi vcmo vdd 0 lpf_bias

* chopper held in state A
Vcha     cha    0  {{vdd}}
Vcha_n   cha_n  0  0
Vchb     chb    0  0
Vchb_n   chb_n  0  {{vdd}}

* Servo loops close at DC only, through 1 MH into 1 Ohm, so the open-loop
* gain and noise are seen from a few uHz up. Their resistors make no noise.
Berror   error  0  V = v(outp) - v(outn)
Lerror   error  servo  1e6
Rerror   servo  0  1 noisy=0
Eserve_p base_p vcmi servo 0 -0.5
Eserve_n base_n vcmi servo 0  0.5
Bcommon  common 0  V = 0.5 * (v(outp) + v(outn)) - v(vcmo)
Lcommon  common held 1e6
Rcommon  held   0  1 noisy=0
Bcmc     cmc    0  V = v(vbn) + 10 * v(held)

Vac_p    inp    base_p  DC 0 AC  0.5
Vac_n    inn    base_n  DC 0 AC -0.5
Xota     inp inn outp outn cmc vbp vbpc vbn vbnc cha cha_n chb chb_n vdd 0 lpf_ota
Cload_p  outp   0  {load}
Cload_n  outn   0  {load}

* one MIM unit, for the corner's density
Vunit    unit   0  DC 0 AC 1
Xunit    unit   0  sky130_fd_pr__cap_mim_m3_1 W={width} L={width}

.control
set filetype=ascii
ac dec 20 10 100Meg
let gain = v(outp) - v(outn)
write ac.raw gain i(vunit)
noise v(outp,outn) Vac_p dec 20 10 10Meg 1
setplot noise1
write noise.raw
.endc
.end
"""


# ---------------------------------------------------------------------------
# OTA noise run
# ---------------------------------------------------------------------------
@dataclass
class Ota:
    gm:        float        # S, from the 10 pF unity-gain crossing
    white:     float        # V^2/Hz input-referred, 1 kHz to 10 kHz median
    unit:      float        # F, one MIM unit at the corner
    gain:      float        # V/V, open loop at the lowest frequency
    frequency: np.ndarray   # Hz, of the densities below
    groups:    dict         # input-referred V^2/Hz: chopped, cascode, wideband


def simulate(folder, header, netlist_path, corner="?"):
    """Run the OTA's .ac and .noise deck in folder; return both plots."""
    widths = {entry["area"] for cell in netlist.read([netlist_path]).values() for entry in cell.values()}
    if len(widths) != 1:
        raise bench.BenchError("the arrays mix unit sizes")
    width = np.sqrt(widths.pop()) - capacitors.EDGE_GROWTH
    deck = folder / "noise.sp"
    deck.write_text(DECK.format(corner=corner, header=header, netlist=netlist_path, load=LOAD, width=f"{width:.4f}"))
    bench.ngspice(deck)
    return bench.read_raw(folder / "ac.raw"), bench.read_raw(folder / "noise.raw")


def input_referred(ac, spectra):
    """Input-referred densities (V^2/Hz) of the chopped devices' flicker, the
    unchopped cascodes' flicker and every device's wideband noise."""
    frequency = spectra["frequency"].real
    gain = np.interp(np.log(frequency), np.log(ac["frequency"].real), np.abs(ac["gain"]))
    groups = {"chopped": 0.0, "cascode": 0.0, "wideband": 0.0}
    for name, density in spectra.items():
        match = re.fullmatch(r"onoise[._](.+?)(?:[._](1overf|id|rd|rs|rg|igs|igd|igb|rbpb|rbpd|rbps|rbdb|rbsb|thermal))", name)
        if not match:
            continue
        power = np.abs(density.real) ** 2 / gain ** 2
        if match[2] not in ("1overf",):
            groups["wideband"] = groups["wideband"] + power
        elif re.search(r"\.xm[np]cas", match[1], re.I):
            groups["cascode"] = groups["cascode"] + power
        else:
            groups["chopped"] = groups["chopped"] + power
    for group, density in groups.items():
        if np.isscalar(density):
            raise bench.BenchError(f"the noise plot holds no {group} densities (cascodes are XMncas* and XMpcas*)")
    return frequency, gain, groups


def ota(ac, spectra):
    """Transconductance, white density and unit capacitance of the corner."""
    frequency, _, groups = input_referred(ac, spectra)
    crossing = np.flatnonzero((np.abs(ac["gain"][:-1]) >= 1) & (np.abs(ac["gain"][1:]) < 1))
    if crossing.size == 0:
        raise bench.BenchError("the OTA's gain never crosses unity")
    unity = ac["frequency"].real[crossing[0]]
    audio = (frequency > 1e3) & (frequency < 1e4)
    return Ota(gm=2 * np.pi * unity * LOAD,
               white=float(np.median(groups["wideband"][audio])),
               unit=float(np.median(np.abs(ac["i(vunit)"]) / (2 * np.pi * ac["frequency"].real))),
               gain=float(np.abs(ac["gain"][0])),
               frequency=frequency, groups=groups)


# ---------------------------------------------------------------------------
# Sources of each integrator
# ---------------------------------------------------------------------------
@dataclass
class Sources:
    tau:       float        # s, transfer-phase time constant
    injection: float        # branch capacitance over C_I
    ktc:       float        # V^2, output step per transfer from all branches
    sampled:   float        # V^2, OTA noise held at the end of the transfer
    held:      float        # V^2, OTA noise held at the end of the hold, 0 without a self branch


def farads(arrays, unit):
    """{integrator: {array: farads per side}} for one unit's capacitance."""
    return {k: {name: (entry["p"] + entry["n"]) / 2 * unit for name, entry in cell.items()} for k, cell in arrays.items()}


def sources(arrays, amplifier, kelvin):
    """Sampled noise sources of the five integrators, keyed 1 to 5."""
    capacitance = farads(arrays, amplifier.unit)
    result = {}
    for k in range(1, 6):
        integrate = capacitance[k]["integrate"]
        branches = {name: value for name, value in capacitance[k].items() if name != "integrate"}
        on_sum = sum(branches.values()) + SUM_NODE
        beta = integrate / (integrate + on_sum)
        sampled_by = [capacitance[j][f"from{k}"] for j in (k - 1, k + 1) if j in capacitance and f"from{k}" in capacitance[j]]
        own = OUT_NODE + (OUTPUT if k == 5 else 0.0)
        tau = (sum(sampled_by) + own + integrate * on_sum / (integrate + on_sum)) / (beta * amplifier.gm)
        held = 0.0
        if "self" in capacitance[k]:
            hold = (capacitance[k]["self"] + own + integrate * SUM_NODE / (integrate + SUM_NODE)) / amplifier.gm
            held = noise.sampled_ota_variance(amplifier.white, hold)
        result[k] = Sources(tau=tau, injection=sum(branches.values()) / integrate,
                            ktc=sum(noise.ktc_variance(value, integrate, kelvin) for value in branches.values()),
                            sampled=noise.sampled_ota_variance(amplifier.white, tau), held=held)
    return result


# ---------------------------------------------------------------------------
# In-band shares at the output
# ---------------------------------------------------------------------------
def shares(coefficients, integrators, amplifier):
    """In-band output powers (V^2) of kT/C, sampled OTA noise, chopped flicker
    and cascode flicker, each weighted by its ladder transfer."""
    weights = ladder.charge_gains(coefficients, GRID)
    chopped = noise.chopped_flicker(
        lambda f: np.interp(np.log(np.maximum(f, amplifier.frequency[0])), np.log(amplifier.frequency), amplifier.groups["chopped"]),
        GRID, CHOP)
    cascode = np.interp(GRID, amplifier.frequency, amplifier.groups["cascode"])
    result = {"ktc": 0.0, "ota": 0.0, "chopped": 0.0, "cascode": 0.0}
    for k, source in integrators.items():
        own = weights[:, k - 1]
        result["ktc"] += noise.inband_power(source.ktc, own, GRID, ladder.CLOCK, LOW, HIGH)

        # Wideband noise sampled at the end of the transfer phase leaves
        # injection times v_n on C_I, and the branches that sample this output
        # then see v_n once more. The hold network samples again for a self
        # branch. The three are added as powers.
        result["ota"] += noise.inband_power(source.sampled * source.injection ** 2, own, GRID, ladder.CLOCK, LOW, HIGH)
        for j in (k - 1, k + 1):
            if (j, k) in coefficients:
                result["ota"] += noise.inband_power(source.sampled * coefficients[(j, k)] ** 2, weights[:, j - 1],
                                                    GRID, ladder.CLOCK, LOW, HIGH)
        if (k, k) in coefficients:
            result["ota"] += noise.inband_power(source.held * coefficients[(k, k)] ** 2, own, GRID, ladder.CLOCK, LOW, HIGH)

        result["chopped"] += noise.density_power(chopped * source.injection ** 2, own, GRID, LOW, HIGH)
        result["cascode"] += noise.density_power(cascode * source.injection ** 2, own, GRID, LOW, HIGH)
    return result


def dynamic_range_db(noise_volts, full_scale=0.495):
    """Full scale (Vrms) over an rms noise, in dB."""
    if not noise_volts > 0 or not np.isfinite(noise_volts):
        raise ValueError(f"noise must be a finite positive rms voltage, got {noise_volts}")
    return 20 * np.log10(full_scale / noise_volts)

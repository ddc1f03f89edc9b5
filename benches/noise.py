#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py   OTA .noise and the filter's in-band noise estimate
# ---------------------------------------------------------------------------
import os
import re

import numpy as np

from lpf import bench, capacitors, ladder, netlist, noise

BOLTZMANN = 1.380649e-23
LOW, HIGH = 300.0, 3400.0
CHOP      = ladder.CLOCK / 2
LOAD      = 10e-12          # per side, for the transconductance
SUM_NODE  = 0.2e-12         # wiring and OTA input per side
OUT_NODE  = 0.6e-12         # bottom plate of C_I and wiring per side
OUTPUT    = 2e-12           # next stage of the filter per side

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


def simulate(folder):
    widths = {entry["area"] for cell in netlist.read([os.environ["SIGNOFF_NETLIST"]]).values() for entry in cell.values()}
    if len(widths) != 1:
        raise bench.BenchError("the arrays mix unit sizes")
    width = np.sqrt(widths.pop()) - capacitors.EDGE_GROWTH
    deck = folder / "noise.sp"
    deck.write_text(DECK.format(corner=os.environ.get("SIGNOFF_CORNER", "?"), header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], load=LOAD, width=f"{width:.4f}"))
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


def main():
    folder = bench.run_folder()
    ac, spectra = simulate(folder)
    frequency, gain, groups = input_referred(ac, spectra)
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # Transconductance from the 10 pF unity-gain crossing
    crossing = np.flatnonzero((np.abs(ac["gain"][:-1]) >= 1) & (np.abs(ac["gain"][1:]) < 1))
    if crossing.size == 0:
        raise bench.BenchError("the OTA's gain never crosses unity")
    unity = ac["frequency"].real[crossing[0]]
    gm = 2 * np.pi * unity * LOAD
    audio = (frequency > 1e3) & (frequency < 1e4)
    white = float(np.median(groups["wideband"][audio]))
    unit = float(np.median(np.abs(ac["i(vunit)"]) / (2 * np.pi * ac["frequency"].real)))

    # Capacitors per side at this corner
    arrays = netlist.read([os.environ["SIGNOFF_NETLIST"]])
    coefficients = netlist.coefficients(arrays)
    farads = {k: {name: (entry["p"] + entry["n"]) / 2 * unit for name, entry in cell.items()} for k, cell in arrays.items()}
    grid = np.linspace(200.0, 4000.0, 381)
    weights = ladder.charge_gains(coefficients, grid)

    shares = {"ktc": 0.0, "ota": 0.0, "chopped": 0.0, "cascode": 0.0}
    chopped = noise.chopped_flicker(lambda f: np.interp(np.log(np.maximum(f, frequency[0])), np.log(frequency), groups["chopped"]), grid, CHOP)
    cascode = np.interp(grid, frequency, groups["cascode"])
    for k in range(1, 6):
        integrate = farads[k]["integrate"]
        branches = {name: value for name, value in farads[k].items() if name != "integrate"}
        on_sum = sum(branches.values()) + SUM_NODE
        beta = integrate / (integrate + on_sum)
        sampled_by = [farads[j][f"from{k}"] for j in (k - 1, k + 1) if j in farads and f"from{k}" in farads[j]]
        own = OUT_NODE + (OUTPUT if k == 5 else 0.0)
        tau = (sum(sampled_by) + own + integrate * on_sum / (integrate + on_sum)) / (beta * gm)
        injection = sum(branches.values()) / integrate

        ktc = sum(noise.ktc_variance(value, integrate, kelvin) for value in branches.values())
        shares["ktc"] += noise.inband_power(ktc, weights[:, k - 1], grid, ladder.CLOCK, LOW, HIGH)

        # Wideband noise sampled at the end of the transfer phase leaves
        # injection times v_n on C_I, and the branches that sample this output
        # then see v_n once more. The hold network samples again for a self
        # branch. The three are added as powers.
        sampled = noise.sampled_ota_variance(white, tau)
        shares["ota"] += noise.inband_power(sampled * injection ** 2, weights[:, k - 1], grid, ladder.CLOCK, LOW, HIGH)
        for j in (k - 1, k + 1):
            if (j, k) in coefficients:
                shares["ota"] += noise.inband_power(sampled * coefficients[(j, k)] ** 2, weights[:, j - 1], grid, ladder.CLOCK, LOW, HIGH)
        if (k, k) in coefficients:
            hold = (farads[k]["self"] + own + integrate * SUM_NODE / (integrate + SUM_NODE)) / gm
            held = noise.sampled_ota_variance(white, hold)
            shares["ota"] += noise.inband_power(held * coefficients[(k, k)] ** 2, weights[:, k - 1], grid, ladder.CLOCK, LOW, HIGH)

        shares["chopped"] += noise.density_power(chopped * injection ** 2, weights[:, k - 1], grid, LOW, HIGH)
        shares["cascode"] += noise.density_power(cascode * injection ** 2, weights[:, k - 1], grid, LOW, HIGH)
        print(f"tau_int{k}_ns = {tau * 1e9:.1f}  estimate of the transfer-phase time constant")

    label = "estimate from .noise of lpf_ota and the sampled-data budget"
    print(f"ota_gm_us = {gm * 1e6:.2f}")
    print(f"ota_white_nv = {np.sqrt(white) * 1e9:.2f}  input-referred nV/sqrt(Hz), {label}")
    print(f"unit_ff = {unit * 1e15:.2f}")
    for name, power in shares.items():
        print(f"noise_{name}_uvrms = {np.sqrt(power) * 1e6:.2f}  {label}")
    total = noise.total_uvrms(shares)
    print(f"noise_uvrms = {total:.2f}  {label}")
    print(f"dr_estimate_db = {20 * np.log10(0.495 / (total * 1e-6)):.2f}  {label}")


if __name__ == "__main__":
    bench.script(main)

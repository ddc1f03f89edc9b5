#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py   OTA .noise and the filter's in-band noise estimate
# ---------------------------------------------------------------------------
import os

import numpy as np

from lpf import bench, budget, netlist, noise


def main():
    folder = bench.run_folder()
    ac, spectra = budget.simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  os.environ.get("SIGNOFF_CORNER", "?"))
    amplifier = budget.ota(ac, spectra)
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    arrays = netlist.read([os.environ["SIGNOFF_NETLIST"]])
    integrators = budget.sources(arrays, amplifier, kelvin)
    shares = budget.shares(netlist.coefficients(arrays), integrators, amplifier)
    for k, source in integrators.items():
        print(f"tau_int{k}_ns = {source.tau * 1e9:.1f}  estimate of the transfer-phase time constant")

    label = "estimate from .noise of lpf_ota and the sampled-data budget"
    print(f"ota_gm_us = {amplifier.gm * 1e6:.2f}")
    print(f"ota_white_nv = {np.sqrt(amplifier.white) * 1e9:.2f}  input-referred nV/sqrt(Hz), {label}")
    print(f"unit_ff = {amplifier.unit * 1e15:.2f}")
    for name, power in shares.items():
        print(f"noise_{name}_uvrms = {np.sqrt(power) * 1e6:.2f}  {label}")
    total = noise.total_uvrms(shares)
    print(f"noise_uvrms = {total:.2f}  {label}")
    print(f"dr_estimate_db = {budget.dynamic_range_db(total * 1e-6):.2f}  {label}")


if __name__ == "__main__":
    bench.script(main)

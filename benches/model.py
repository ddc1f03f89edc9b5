#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   Block runs at the corner, then the real-number model
# ---------------------------------------------------------------------------
import numpy as np

from lpf import bench, budget, model


def main():
    folder = bench.run_folder()
    parameters, coefficients = model.parameters_at(folder)
    model.write_parameters(folder / "model.parameters", parameters,
                           heading=["from lpf_ota open loop (.dc and .ac), its .noise budget and the arrays' netlist"])
    binary = model.compile_model(folder)

    gain, attenuation = model.two_tone(folder, parameters, coefficients, binary)
    noise = model.output_noise(folder, parameters, binary)

    label = "from the real-number model"
    estimate = f"estimate {label}, noise variances from .noise of lpf_ota and the sampled-data budget"
    print(f"ota_gain_db = {20 * np.log10(parameters['gain_1']):.2f}  open-loop lpf_ota, .ac at balance")
    print(f"ota_swing_v = {parameters['swing_1']:.3f}  differential, open-loop lpf_ota, .dc")
    print(f"ota_offset_uv = {round(parameters['offset_1'] * 1e6, 2) + 0.0:.2f}  input-referred, open-loop lpf_ota, .dc")
    print(f"gain_1k_db = {gain:.4f}  {label}")
    print(f"atten_8k_db = {attenuation:.3f}  {label}")
    print(f"model_noise_uvrms = {noise * 1e6:.2f}  {estimate}")
    print(f"dr_db = {budget.dynamic_range_db(noise, model.FULL_SCALE):.2f}  {estimate}")


if __name__ == "__main__":
    bench.script(main)

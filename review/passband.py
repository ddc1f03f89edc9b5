#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# passband.py   Model passband against the ideal Chebyshev prototype
# ---------------------------------------------------------------------------
import numpy as np

from lpf import bench, ladder, model

LIMIT = 0.2                  # dB


def main():
    folder = bench.run_folder()
    parameters, coefficients = model.parameters_at(folder, noise_run=False)
    frequencies, gains = model.passband(folder, parameters, coefficients)
    deviation = gains - 20 * np.log10(ladder.chebyshev_gain(frequencies))
    worst = int(np.argmax(np.abs(deviation)))
    for frequency, gain, error in zip(frequencies, gains, deviation):
        print(f"# {frequency:7.0f} Hz  {gain:8.4f} dB  {error:+.4f} dB")
    print(f"passband_worst_db = {abs(deviation[worst]):.4f}  at {frequencies[worst]:.0f} Hz, from the real-number model")
    print(f"passband_met = {int(abs(deviation[worst]) <= LIMIT)}")


if __name__ == "__main__":
    bench.script(main)

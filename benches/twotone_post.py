#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# twotone_post.py   Gain at 1 kHz and attenuation at 8 kHz
# ---------------------------------------------------------------------------

import numpy as np

from lpf import bench, ladder, spectrum

PERIODS = 256
WINDOW  = 256


def main():
    folder = bench.run_folder()
    times, columns = bench.read_wrdata(folder / "twotone.dat", 8)
    print(f"clock_faults = {bench.clock_faults(times, *columns[:, 4:7].T)}")
    samples = bench.ladder_samples(times, columns, PERIODS)
    output = samples[-WINDOW:, 0] - samples[-WINDOW:, 1]
    source = samples[-WINDOW:, 2] - samples[-WINDOW:, 3]
    modes = bench.mode_list(bench.netlist_coefficients(folder))

    # 8 kHz is the eighth harmonic of 1 kHz; the source has no ringing to fit
    out = spectrum.fit_tones(output, ladder.CLOCK, 1000.0, 8, modes)
    src = spectrum.fit_tones(source, ladder.CLOCK, 1000.0, 8)
    gain = np.abs(out.amplitudes[1]) / np.abs(src.amplitudes[1])
    stop = np.abs(out.amplitudes[8]) / np.abs(src.amplitudes[8])
    print(f"gain_1k_db = {20 * np.log10(gain):.4f}")
    print(f"atten_8k_db = {-20 * np.log10(stop):.3f}")
    print(f"ready_periods = {bench.ready_periods(times, columns[:, 7]):.3f}")


if __name__ == "__main__":
    bench.script(main)

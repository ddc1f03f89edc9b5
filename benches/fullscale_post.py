#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fullscale_post.py   THD, gain and ideal-ladder floor of fullscale
# ---------------------------------------------------------------------------
import argparse

import numpy as np

from lpf import bench, ladder, spectrum, timing

TONE      = 1000.0
AMPLITUDE = 0.7
PERIODS   = 384
WINDOW    = 256
LENGTH    = 3e-3
POWER     = 2e-3             # s of supply charge, ending a period before the stop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--phase", type=float, default=0.0, help="degrees of the sine at release")
    arguments = parser.parse_args()

    folder = bench.run_folder()
    times, columns = bench.read_wrdata(folder / "fullscale.dat", 9)
    print(f"clock_faults = {bench.clock_faults(times, *columns[:, 4:7].T)}")

    # Supply charge, integrated on the meter node in coulombs
    end = bench.RELEASE + LENGTH - bench.PERIOD
    if times[-1] < end:
        raise bench.BenchError(f"record ends at {times[-1]:.6g} s, before the power window ends at {end:.6g} s")
    charge = np.interp([end - POWER, end], times, columns[:, 7])
    print(f"power_mw = {(charge[1] - charge[0]) / POWER * bench.supply() * 1e3:.4f}")
    samples = bench.ladder_samples(times, columns, PERIODS)
    output = samples[-WINDOW:, 0] - samples[-WINDOW:, 1]
    source = samples[-WINDOW:, 2] - samples[-WINDOW:, 3]

    coefficients = bench.netlist_coefficients(folder)
    modes = bench.mode_list(coefficients)
    print(f"thd_db = {spectrum.thd_db(output, ladder.CLOCK, TONE, modes=modes):.3f}")
    gain = abs(spectrum.fit_tones(output, ladder.CLOCK, TONE, 1, modes).amplitudes[1]) / \
        abs(spectrum.fit_tones(source, ladder.CLOCK, TONE, 1).amplitudes[1])
    print(f"gain_fs_db = {20 * np.log10(gain):.4f}")

    # Ideal ladder with this netlist's ratios on the same timeline
    instants = np.arange(PERIODS) * bench.PERIOD
    ideal = ladder.simulate(coefficients, AMPLITUDE * np.sin(2 * np.pi * TONE * instants + np.radians(arguments.phase)))[-WINDOW:, 4]
    print(f"thd_floor_db = {spectrum.thd_db(ideal, ladder.CLOCK, TONE, modes=modes):.3f}")
    print(f"thd_plain_db = {spectrum.thd_db(output, ladder.CLOCK, TONE):.3f}")
    print(f"ready_periods = {bench.ready_periods(times, columns[:, 8]):.3f}")
    timing.print_timing(times, columns[:, 0] - columns[:, 1], bench.RELEASE, bench.PERIOD, WINDOW)


if __name__ == "__main__":
    bench.script(main)

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rate_post.py   Deviation from the ideal ladder and CPU time
# ---------------------------------------------------------------------------
import re

import numpy as np

from lpf import bench, ladder

PERIODS = 64


def main():
    folder = bench.run_folder()
    times, columns = bench.read_wrdata(folder / "rate.dat", 4)
    samples = bench.ladder_samples(times, columns, PERIODS)
    output = samples[:, 0] - samples[:, 1]
    instants = np.arange(PERIODS) * bench.PERIOD
    ideal = ladder.simulate(bench.netlist_coefficients(folder), 0.7 * np.sin(2 * np.pi * 1000 * instants))[:, 4]
    print(f"deviation_mv = {np.max(np.abs(output - ideal)) * 1e3:.3f}")
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", (folder / "run.log").read_text())
    if not cpu:
        raise bench.BenchError("run.log holds no analysis time")
    print(f"cpu_s = {float(cpu[-1]):.1f}")
    print(f"cpu_min_per_ms = {float(cpu[-1]) / 60 / ((times[-1]) * 1e3):.2f}")


if __name__ == "__main__":
    bench.script(main)

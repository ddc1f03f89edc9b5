#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# reset_post.py   Common-mode error of the integrators around reset
# ---------------------------------------------------------------------------

import numpy as np

from lpf import bench

RELEASE = 25.5 * bench.PERIOD
SETTLED = 100e-6
AFTER   = 20e-6


def main():
    times, columns = bench.read_wrdata(bench.run_folder() / "reset.dat", 14)
    print(f"clock_faults = {bench.clock_faults(times, *columns[:, 11:14].T)}")
    before = 25 - 1
    samples = bench.ladder_samples(times, columns, before + 6, release=bench.PERIOD / 2)
    instants = bench.PERIOD / 2 + bench.PERIOD * np.arange(1, before + 7) - bench.AHEAD
    error = np.abs((samples[:, 0:10:2] + samples[:, 1:10:2]) / 2 - samples[:, 10:11])

    held = (instants >= SETTLED) & (instants < RELEASE)
    after = instants >= RELEASE + AFTER
    if not held.any() or not after.any():
        raise bench.BenchError("the record holds no samples in or after reset")
    print(f"reset_cm_mv = {error[held].max() * 1e3:.3f}")
    print(f"release_cm_mv = {error[after].max() * 1e3:.3f}")


if __name__ == "__main__":
    bench.script(main)

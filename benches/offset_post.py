#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset_post.py   Output offset and half-clock chopper residue
# ---------------------------------------------------------------------------

from lpf import bench, offset

RESIDUE = 64                 # clock periods, one sample each


def main():
    times, columns = bench.read_wrdata(bench.run_folder() / "offset.dat", 5)
    print(f"clock_faults = {bench.clock_faults(times, *columns[:, 2:5].T)}")
    keep = times >= bench.RELEASE
    difference = columns[keep, 0] - columns[keep, 1]
    signed = offset.window_mean(times[keep], difference, 2 * bench.PERIOD, periods=32)
    print(f"offset_signed_mv = {signed * 1e3:.4f}")
    print(f"offset_mv = {offset.output_offset(times[keep], difference, 2 * bench.PERIOD, periods=32) * 1e3:.4f}")

    # Half-clock tone left by the chopper, at the ladder's sampling instants
    count = int((times[-1] - bench.RELEASE) / bench.PERIOD)
    samples = bench.ladder_samples(times, columns[:, :2], count)[-RESIDUE:]
    print(f"residue_mv = {offset.chopper_residue(samples[:, 0] - samples[:, 1]) * 1e3:.4f}")


if __name__ == "__main__":
    bench.script(main)

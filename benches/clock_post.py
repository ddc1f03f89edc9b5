#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# clock_post.py   Timing and clock faults of the clock bench
# ---------------------------------------------------------------------------
import os

import numpy as np

from lpf import bench, clocks, phases

PERIOD = bench.PERIOD
LIMIT  = PERIOD / 4
MARGIN = 200e-9


def running(times, line, prefix, threshold):
    """(release, next assertion of rst_n) stretches of one generator."""
    releases = clocks.crossings(times, line[prefix + "reset"], threshold, rising=False)
    assertions = clocks.crossings(times, line[prefix + "rst_n"], threshold, rising=False)
    ends = [next((instant for instant in assertions if instant > release), times[-1]) for release in releases]
    return list(zip(releases, ends))


def main():
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise bench.BenchError("SIGNOFF_VDD is not set, so the lines have no threshold")
    threshold = float(vdd) / 2
    record = bench.read_raw(bench.run_folder() / "clock.raw")
    times = record["time"].real
    line = {name[2:-1]: values.real for name, values in record.items() if name.startswith("v(")}
    release = clocks.crossings(times, line["reset"], threshold, rising=False)
    if release.size != 1:
        raise bench.BenchError(f"the first generator's reset falls {release.size} times, once expected")

    # Phases
    gap = np.concatenate([phases.gaps(times, line[falling], line[rising], threshold, LIMIT)
                          for falling, rising in (("ph1", "ph2"), ("ph1", "ph2e"), ("ph2", "ph1"), ("ph2", "ph1e"))])
    early = np.concatenate([phases.advances(times, line["ph1e"], line["ph1"], threshold, LIMIT),
                            phases.advances(times, line["ph2e"], line["ph2"], threshold, LIMIT)])
    print(f"gap_min_ns = {gap.min() * 1e9:.3f}")
    print(f"gap_max_ns = {gap.max() * 1e9:.3f}")
    print(f"early_min_ns = {early.min() * 1e9:.3f}")

    # Chopper
    overlap = max(phases.chopper_overlap(times, *(line[prefix + name] for name in ("cha", "cha_n", "chb", "chb_n")),
                                         threshold, LIMIT) for prefix in ("", "freeze_"))
    in_gap = all(phases.edges_in_gap(times, {name: line[prefix + name] for name in ("cha", "cha_n", "chb", "chb_n")},
                                     line[prefix + "ph1"], line[prefix + "ph2"], threshold, running(times, line, prefix,
                                                                                                   threshold))
                 for prefix in ("", "freeze_"))
    cycles = phases.state_periods(times, line["cha"], threshold, release[0])
    worst_cycle = cycles[np.argmax(np.abs(cycles - 2 * PERIOD))]
    print(f"chop_overlap_ns = {overlap * 1e9:.3f}")
    print(f"chop_in_gap = {int(in_gap)}")
    print(f"chop_period_us = {worst_cycle * 1e6:.4f}")

    # Reset release, both generators, the second one twice
    delays = np.concatenate([phases.release_delays(times, line["clk"], line[prefix + "rst_n"], line[prefix + "reset"],
                                                   threshold) for prefix in ("", "freeze_")])
    if delays.size != 3:
        raise bench.BenchError(f"{delays.size} releases in the record, 3 expected")
    print(f"release_ns = {delays.max() * 1e9:.3f}")

    # Freeze, asserted once in each chopper state
    asserted = clocks.crossings(times, line["freeze_chop_off"], threshold, rising=True)
    states = {int(np.interp(instant, times, line["freeze_chb"]) > threshold) for instant in asserted}
    windows = phases.frozen_windows(times, line["freeze_chop_off"], threshold, PERIOD, MARGIN)
    held = phases.held_in_a(times, windows, *(line["freeze_" + name] for name in ("cha", "cha_n", "chb", "chb_n")),
                            threshold)
    print(f"frozen = {int(held and states == {0, 1})}")

    # Buffered clk and chop_off at lpf_ctrl's inputs
    slews = np.concatenate([phases.transitions(times, line[name], float(vdd)) for name in ("ck", "freeze_chop")])
    print(f"ctrl_slew_ns = {slews.max() * 1e9:.3f}")

    # Supply current over 16 periods from the fourth clock period after release
    start = release[0] + 3 * PERIOD
    print(f"clock_ua = {phases.mean_current(times, record['i(vmain)'].real, start, start + 16 * PERIOD) * 1e6:.3f}")

    # Clock faults, the second generator in two records split where rst_n falls
    faults = clocks.count_faults(times, line["reset"], line["cha"], line["chb"], PERIOD, threshold)
    split = clocks.crossings(times, line["freeze_rst_n"], threshold, rising=False)
    if split.size != 1:
        raise bench.BenchError(f"the second generator's rst_n falls {split.size} times, once expected")
    total = faults.total
    for part in (times < split[0], times >= split[0]):
        total += clocks.count_faults(times[part], *(line["freeze_" + name][part] for name in ("reset", "cha", "chb")),
                                     PERIOD, threshold, chop_off=line["freeze_chop_off"][part]).total
    print(f"chop_faults = {total}")


if __name__ == "__main__":
    bench.script(main)

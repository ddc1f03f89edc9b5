#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rate_post.py   CPU time and time points of a rate run
# ---------------------------------------------------------------------------
import re

from lpf import bench


def figure(log, label):
    found = re.findall(rf"{label} = ([0-9.eE+-]+)", log)
    if not found:
        raise bench.BenchError(f"run.log holds no '{label}'")
    return float(found[-1])


def main():
    folder = bench.run_folder()
    record = bench.read_raw(folder / "rate.raw")
    times = record["time"].real
    log = (folder / "run.log").read_text(errors="replace")
    cpu = figure(log, r"Total analysis time \(seconds\)")
    print(f"cpu_s_per_ms = {cpu / (times[-1] * 1e3):.1f}")
    print(f"timepoints = {int(figure(log, 'Accepted timepoints'))}")
    print(f"iterations = {int(figure(log, 'Transient iterations'))}")
    lines = [record[f"v(xfilter.{name})"].real for name in ("reset", "cha", "chb")]
    print(f"clock_faults = {bench.clock_faults(times, *lines)}")


if __name__ == "__main__":
    bench.script(main)

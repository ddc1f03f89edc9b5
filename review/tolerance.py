#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tolerance.py   Accuracy and rate of the whole filter per solver setting
# ---------------------------------------------------------------------------
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lpf import bench, compare

PERIODS = 64
CELLS   = ["cells/lpf_top.spice"]

# name, options after the harness's own
SETTINGS = [
    ("klu_1e-4",              "klu    reltol=1e-4 chgtol=1e-14"),
    ("klu_2e-4",              "klu    reltol=2e-4 chgtol=1e-14"),
    ("klu_5e-4",              "klu    reltol=5e-4 chgtol=1e-14"),
    ("klu_1e-3",              "klu    reltol=1e-3 chgtol=1e-14"),
    ("sparse_5e-4",           "sparse reltol=5e-4 chgtol=1e-14"),
    ("klu_5e-4_chgtol_1e-13", "klu    reltol=5e-4 chgtol=1e-13"),
    ("klu_5e-4_chgtol_1e-12", "klu    reltol=5e-4 chgtol=1e-12"),
]
REFERENCE = "klu_1e-4"

DECK = """* tolerance: 0.5 ms of the full-scale sine, {options}
.include {header}
.include {netlist}
{includes}
.include {root}/benches/harness.spice
.param release = {{8.5*period}}
.options {options}

Vsource_p  source_p  0  SIN({{common}} 0.35  1k {{release}})
Vsource_n  source_n  0  SIN({{common}} -0.35 1k {{release}})
Vchop      chop_pad  0  0

.save v(outp) v(outn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.tran {{period/16}} {{release+{periods}*period}}

.control
* ngspice cuts trtol to 1 for the whole circuit where XSPICE devices sit,
* which doubles the time points, so restore the default of 7.
set xtrtol=7
run
rusage all
wrdata {name}.dat v(outp) v(outn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.endc
.end
"""


def run(folder, name, options):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, options=options, header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=Path.cwd(), periods=PERIODS,
                                includes=bench.includes(CELLS, folder)))
    bench.ngspice(deck)
    log = deck.with_suffix(".log").read_text()
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    points = re.findall(r"Transient timepoints = ([0-9]+)", log)
    if not cpu or not points:
        raise bench.BenchError(f"{deck.name} logged no analysis time or time points")
    times, columns = bench.read_wrdata(folder / f"{name}.dat", 5)
    samples = bench.ladder_samples(times, columns, PERIODS)
    return {"output": samples[:, 0] - samples[:, 1], "common": (samples[:, 0] + samples[:, 1]) / 2,
            "cpu": float(cpu[-1]), "points": int(points[-1]),
            "faults": bench.clock_faults(times, *columns[:, 2:5].T)}


def main():
    folder = bench.run_folder()
    with ThreadPoolExecutor(max_workers=len(SETTINGS)) as pool:
        futures = {name: pool.submit(run, folder, name, options) for name, options in SETTINGS}
    results = {name: future.result() for name, future in futures.items()}

    simulated_ms = (bench.RELEASE + PERIODS * bench.PERIOD) * 1e3
    reference = results[REFERENCE]
    for name, result in results.items():
        label = name.replace("-", "m").replace(".", "p")
        print(f"cpu_min_per_ms_{label} = {result['cpu'] / 60 / simulated_ms:.2f}")
        print(f"timepoints_{label} = {result['points']}")
        print(f"clock_faults_{label} = {result['faults']}")
        if name != REFERENCE:
            print(f"difference_mv_{label} = {compare.fitted_rms(reference['output'], result['output']) * 1e3:.4f}")

            # common mode unfitted, as it carries no signal
            common = result["common"] - reference["common"]
            print(f"common_difference_mv_{label} = {np.sqrt(np.mean(common ** 2)) * 1e3:.4f}")


if __name__ == "__main__":
    bench.script(main)

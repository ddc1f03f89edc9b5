#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settling.py   I2 per clock period, normal and ten-times-longer phases
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from lpf import bench

PERIODS = 40
RESET   = 30.5               # periods before release, a rising edge
STEP    = 0.525              # V per side, differential step at release

# Reset lasts 30 periods so that every CMFB has settled before the step.
DECK = """* settling: input step, period {period}, duty 0.45
.include {header}
.include {netlist}
{includes}
.include {root}/benches/harness.spice
.param period  = {period}
.param duty    = 0.45
.param release = {{{reset}*period}}

Vsource_p  source_p  0  PWL(0 {{common}} {{release}} {{common}} {{release+5n}} {{common+{step}}})
Vsource_n  source_n  0  PWL(0 {{common}} {{release}} {{common}} {{release+5n}} {{common-{step}}})
Vchop      chop_pad  0  0

.options interp
.tran {{period/16}} {{release+{periods}*period}}

.control
run
wrdata {name}.dat v(xfilter.i2p) v(xfilter.i2n)
.endc
.end
"""
CELLS = [f"cells/lpf_int{k}.spice" for k in range(1, 6)] + ["cells/lpf_top.spice"]


def run(folder, name, period):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(period=period, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                includes="\n".join(f".include {Path(c).resolve()}" for c in CELLS), root=Path.cwd(),
                                step=STEP, periods=PERIODS, name=name, reset=RESET))
    bench.ngspice(deck)
    times, columns = bench.read_wrdata(folder / f"{name}.dat", 2)
    samples = bench.ladder_samples(times, columns, PERIODS, release=RESET * period, period=period)
    return samples[:, 0] - samples[:, 1]


def main():
    folder = bench.run_folder()
    normal = run(folder, "normal", 7.8125e-6)
    slow = run(folder, "slow", 78.125e-6)
    print(f"i2_peak_v = {np.max(np.abs(normal)):.4f}")
    print(f"settle_error_mv = {np.max(np.abs(normal - slow)) * 1e3:.4f}")
    print(f"settle_error_ppm = {np.max(np.abs(normal - slow)) / np.max(np.abs(slow)) * 1e6:.1f}")


if __name__ == "__main__":
    bench.script(main)

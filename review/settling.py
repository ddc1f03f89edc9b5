#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settling.py   I2 per clock period, normal and ten-times-longer phases
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from lpf import bench, ladder

PERIODS   = 80
RESET     = 30.5             # periods before release, a rising edge
AMPLITUDE = 0.35             # V per side, full scale

# Drive a full-scale sine at the frequency where I2 peaks, so that I2 reaches
# 0.35 V per side. The slow run scales the tone with the clock, so both runs
# take the same input samples. Reset lasts 30 periods so that every CMFB has
# settled before release.
DECK = """* settling: full-scale sine at I2's peak, period {period}, duty 0.45
.include {header}
.include {netlist}
{includes}
.include {root}/benches/harness.spice
.param period  = {period}
.param duty    = 0.45
.param release = {{{reset}*period}}

Vsource_p  source_p  0  SIN({{common}} {amplitude}  {tone} {{release}})
Vsource_n  source_n  0  SIN({{common}} -{amplitude} {tone} {{release}})
Vchop      chop_pad  0  0

.save v(xfilter.i2p) v(xfilter.i2n) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.tran {{period/16}} {{release+{periods}*period}}

.control
* ngspice cuts trtol to 1 for the whole circuit where XSPICE devices sit,
* which doubles the time points, so restore the default of 7.
set xtrtol=7
run
wrdata {name}.dat v(xfilter.i2p) v(xfilter.i2n) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.endc
.end
"""
CELLS = ["cells/lpf_top.spice"]


def peak_frequency():
    """Input frequency at which I2 of the scaled ladder peaks, at 128 kHz."""
    frequencies = np.linspace(100.0, ladder.CLOCK / 4, 4000)
    return frequencies[np.abs(ladder.response(ladder.scaled(), frequencies))[:, 1].argmax()]


def run(folder, name, period, tone):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(period=period, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                includes=bench.includes(CELLS, folder), root=Path.cwd(),
                                amplitude=AMPLITUDE, tone=tone, periods=PERIODS, name=name, reset=RESET))
    bench.ngspice(deck)
    times, columns = bench.read_wrdata(folder / f"{name}.dat", 5)
    faults = bench.clock_faults(times, *columns[:, 2:5].T, period=period)
    samples = bench.ladder_samples(times, columns[:, 0:2], PERIODS, release=RESET * period, period=period)
    return samples[:, 0] - samples[:, 1], faults


def main():
    folder = bench.run_folder()
    tone = peak_frequency()
    normal, normal_faults = run(folder, "normal", bench.PERIOD, tone)
    slow, slow_faults = run(folder, "slow", 10 * bench.PERIOD, tone / 10)
    print(f"clock_faults = {normal_faults + slow_faults}")
    print(f"i2_peak_v = {np.max(np.abs(normal)):.4f}")
    print(f"settle_error_mv = {np.max(np.abs(normal - slow)) * 1e3:.4f}")
    print(f"settle_error_ppm = {np.max(np.abs(normal - slow)) / np.max(np.abs(slow)) * 1e6:.1f}")


if __name__ == "__main__":
    bench.script(main)

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# twotone.py   Passband gain and stopband attenuation, transistors and model
# ---------------------------------------------------------------------------
import argparse
import os

import numpy as np

from lpf import bench, ladder, model, spectrum, timing

PERIODS = 256
WINDOW  = 256
CELLS   = ["cells/lpf_top.spice", "benches/harness.spice"]

# Both tones start at zero phase on the release edge, 0.1 V peak each.
DECK = """* twotone: 1 kHz and 8 kHz small signals together, 2 ms from release
.include {header}
.include {netlist}
{includes}
{overrides}
.param release   = {{8.5*period}}
.param amplitude = 0.05
.param length    = 2m

Vsource_p  source_p  tone_p  SIN({{common}} {{amplitude}}  1k {{release}})
Vtone_p    tone_p    0       SIN(0        {{amplitude}}  8k {{release}})
Vsource_n  source_n  tone_n  SIN({{common}} {{-amplitude}} 1k {{release}})
Vtone_n    tone_n    0       SIN(0        {{-amplitude}} 8k {{release}})
Vchop      chop_pad  0  0

.save v(outp) v(outn) v(inp) v(inn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb) v(ready)
.tran {{period/16}} {{release+length}}

.control
* ngspice cuts trtol to 1 for the whole circuit where XSPICE devices sit,
* which doubles the time points, so restore the default of 7.
set xtrtol=7
run
wrdata twotone.dat v(outp) v(outn) v(inp) v(inn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb) v(ready)
.endc
.end
"""


def transistors(folder, common, duty):
    # A .param given again later in the deck replaces the harness's value
    overrides = "\n".join(f".param {name} = {value}" for name, value in (("common", common), ("duty", duty))
                          if value is not None)
    deck = folder / "twotone.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                includes=bench.includes(CELLS, folder), overrides=overrides))
    bench.ngspice(deck)
    return bench.read_wrdata(folder / "twotone.dat", 8)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--common", type=float, help="V, input common mode instead of the harness's")
    parser.add_argument("--duty", type=float, help="clock duty instead of the harness's")
    arguments = parser.parse_args()

    folder = bench.run_folder()
    times, columns = transistors(folder, arguments.common, arguments.duty)
    print(f"clock_faults = {bench.clock_faults(times, *columns[:, 4:7].T)}")
    samples = bench.ladder_samples(times, columns, PERIODS)
    output = samples[-WINDOW:, 0] - samples[-WINDOW:, 1]
    source = samples[-WINDOW:, 2] - samples[-WINDOW:, 3]
    modes = bench.mode_list(bench.netlist_coefficients(folder))

    # 8 kHz is the eighth harmonic of 1 kHz; the source has no ringing to fit
    out = spectrum.fit_tones(output, ladder.CLOCK, 1000.0, 8, modes)
    src = spectrum.fit_tones(source, ladder.CLOCK, 1000.0, 8)
    gain = 20 * np.log10(np.abs(out.amplitudes[1]) / np.abs(src.amplitudes[1]))
    stop = -20 * np.log10(np.abs(out.amplitudes[8]) / np.abs(src.amplitudes[8]))
    print(f"gain_1k_db = {gain:.4f}")
    print(f"atten_8k_db = {stop:.3f}")
    print(f"ready_periods = {bench.ready_periods(times, columns[:, 7]):.3f}")
    # One period fewer, since the record ends on the last edge the window reads
    timing.print_timing(times, columns[:, 0] - columns[:, 1], bench.RELEASE, bench.PERIOD, WINDOW - 1,
                        duty=arguments.duty or bench.DUTY)

    # The model at this corner, from lpf_ota run open loop here
    modelled = model.gain_1k_db(folder)
    print(f"model_gain_1k_db = {modelled:.4f}  from the model")
    print(f"gain_error_db = {abs(gain - modelled):.4f}  model against transistors")


if __name__ == "__main__":
    bench.script(main)

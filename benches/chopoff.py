#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chopoff.py   Production test pin with a known offset at int1
# ---------------------------------------------------------------------------
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lpf import bench, ladder, netlist, spectrum

KNOWN   = 5e-3               # V, in series with int1's OTA input
LENGTH  = 0.5e-3
CELLS   = ["cells/lpf_top.spice"]

DECK = """* chopoff: chop_off asserted in chopper state {state}
.include {header}
.include {netlist}
{includes}
.include {root}/benches/harness.spice
.param release = {{8.5*period}}
.param assert  = {{release+{assert_periods}*period}}

Vsource_p  source_p  0  {{common}}
Vsource_n  source_n  0  {{common}}
Vchop      chop_pad  0  PWL(0 0 {{assert}} 0 {{assert+5n}} {{vdd}})

.save v(outp) v(outn) v(xfilter.cha) v(xfilter.chb) v(xfilter.reset) v(chop_off)
.tran {{period/16}} {{assert+{length}}}

.control
* ngspice cuts trtol to 1 for the whole circuit where XSPICE devices sit,
* which doubles the time points, so restore the default of 7.
set xtrtol=7
run
wrdata chopoff_{state}.dat v(outp) v(outn) v(xfilter.cha) v(xfilter.chb) v(xfilter.reset) v(chop_off)
.endc
.end
"""


def test_copy(folder):
    """The run's netlist with a known offset in series with lpf_int1's OTA input.
    Its extraction is flat: the input chopper's two switches join sumn to the pair's gates."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text = netlist.rename_nodes(text, "lpf_int1", lambda nodes: {"xota_gate_a", "xota_gate_b"} & set(nodes),
                                "sumn", "sumn_test", 2)
    path = folder / "netlist_offset.spice"
    path.write_text(netlist.add_line(text, "lpf_int1", f"Vknown sumn_test sumn DC {KNOWN}"))
    return path


def run(folder, state, assert_periods, copy):
    deck = folder / f"chopoff_{state}.sp"
    deck.write_text(DECK.format(state=state, header=os.environ["SIGNOFF_HEADER"], netlist=copy,
                                includes=bench.includes(CELLS, folder),
                                root=Path.cwd(), assert_periods=assert_periods, length=LENGTH))
    bench.ngspice(deck)
    return bench.read_wrdata(folder / f"chopoff_{state}.dat", 6)


def main():
    folder = bench.run_folder()
    copy = test_copy(folder)
    coefficients = bench.netlist_coefficients(folder)
    expected = ladder.offset_gain(coefficients, 1) * KNOWN
    vdd = float(os.environ["SIGNOFF_VDD"])

    modes = bench.mode_list(coefficients)
    states = (("a", 0.5), ("b", 1.5))
    with ThreadPoolExecutor(max_workers=len(states)) as pool:
        records = list(pool.map(lambda state: run(folder, *state, copy), states))

    ratios, frozen, faults = [], 1, 0
    for (state, assert_periods), (times, columns) in zip(states, records):
        faults += bench.clock_faults(times, columns[:, 4], columns[:, 2], columns[:, 3], chop_off=columns[:, 5])
        settle = bench.RELEASE + (assert_periods + 2) * bench.PERIOD
        after = times >= settle
        cha, chb = columns[after, 2] > vdd / 2, columns[after, 3] > vdd / 2
        held = bool(cha.all() and not chb.any())
        frozen = min(frozen, int(held))

        # The final value comes from a fit of DC and the ladder's own modes to
        # the samples after the freeze, so the run can stop before it settles.
        # The sign is kept: a chopper frozen in state B reads the offset inverted.
        count = int((times[-1] - bench.RELEASE + bench.AHEAD) / bench.PERIOD + 1e-9)
        samples = bench.ladder_samples(times, columns, count)
        skip = int(np.ceil(assert_periods)) + 2
        output = samples[skip:, 0] - samples[skip:, 1]
        final = spectrum.fit_tones(output, ladder.CLOCK, 1000.0, 1, modes).dc
        ratios.append(final / expected)
        print(f"held_{state} = {int(held)}")
        print(f"unchopped_{state}_mv = {final * 1e3:.3f}")

    print(f"expected_mv = {expected * 1e3:.3f}")
    print(f"frozen = {frozen}")
    print(f"clock_faults = {faults}")
    print(f"unchopped_ratio = {max(ratios, key=lambda ratio: abs(ratio - 1)):.4f}")


if __name__ == "__main__":
    bench.script(main)

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# load_shift.py   Output offset with 2 mV on one int1 PMOS load
# ---------------------------------------------------------------------------
import os
from pathlib import Path

from lpf import bench, netlist, offset

SHIFT  = 2e-3
CELLS  = ["cells/lpf_top.spice"]

DECK = """* load_shift: inputs at rest, chopping on, {name}
.include {header}
.include {netlist}
{includes}
.include {root}/benches/harness.spice
.param release = {{8.5*period}}

Vsource_p  source_p  0  {{common}}
Vsource_n  source_n  0  {{common}}
Vchop      chop_pad  0  0

.save v(outp) v(outn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.tran {{period/16}} {{release+1m}}

.control
* ngspice cuts trtol to 1 for the whole circuit where XSPICE devices sit,
* which doubles the time points, so restore the default of 7.
set xtrtol=7
run
wrdata {name}.dat v(outp) v(outn) v(xfilter.reset) v(xfilter.cha) v(xfilter.chb)
.endc
.end
"""


def shifted_copy(folder, name, shift):
    """The run's netlist with `shift` in series with the gate of lpf_int1's
    load_n fingers, which its flat extraction names by the OTA's nets."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text = netlist.rename_nodes(text, "lpf_int1", lambda nodes: nodes[1] == "vbp" and "xota_load_n" in (nodes[0], nodes[2]),
                                "vbp", "vbp_shifted", None)
    path = folder / f"netlist_{name}.spice"
    path.write_text(netlist.add_line(text, "lpf_int1", f"Vshift vbp_shifted vbp DC {shift}"))
    return path


def run(folder, name, shift):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, header=os.environ["SIGNOFF_HEADER"], netlist=shifted_copy(folder, name, shift),
                                includes=bench.includes(CELLS, folder),
                                root=Path.cwd()))
    bench.ngspice(deck)
    times, columns = bench.read_wrdata(folder / f"{name}.dat", 5)
    faults = bench.clock_faults(times, *columns[:, 2:5].T)
    keep = times >= bench.RELEASE
    return offset.window_mean(times[keep], columns[keep, 0] - columns[keep, 1], 2 * bench.PERIOD), faults


def main():
    folder = bench.run_folder()
    plain, plain_faults = run(folder, "plain", 0.0)
    shifted, shifted_faults = run(folder, "shifted", SHIFT)
    print(f"clock_faults = {plain_faults + shifted_faults}")
    print(f"offset_plain_mv = {plain * 1e3:.4f}")
    print(f"offset_shifted_mv = {shifted * 1e3:.4f}")
    print(f"load_shift_move_mv = {abs(shifted - plain) * 1e3:.4f}")


if __name__ == "__main__":
    bench.script(main)

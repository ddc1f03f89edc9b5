#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# load_shift.py   Output offset with 2 mV on one int1 PMOS load
# ---------------------------------------------------------------------------
import os
import re
from pathlib import Path

from lpf import bench, offset

SHIFT  = 2e-3
CELLS  = [f"cells/lpf_int{k}.spice" for k in range(2, 5)] + ["cells/lpf_top.spice"]

DECK = """* load_shift: inputs at rest, chopping on, {name}
.include {header}
.include {netlist}
.include {ota}
.include {int1}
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


def copies(folder, shift):
    """lpf_ota as lpf_ota_shifted with shift in series with one load's gate,
    and lpf_int1 using it."""
    ota = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    ota = re.search(r"(?ms)^\.subckt lpf_ota .*?^\.ends\b[^\n]*", ota)[0]
    ota, count = re.subn(r"(?m)^(XMload_n\s+\S+\s+)vbp\b", r"\1vbp_shifted", ota)
    if count != 1:
        raise bench.BenchError("lpf_ota has no single XMload_n on vbp")
    ota = ota.replace(".subckt lpf_ota ", ".subckt lpf_ota_shifted ", 1).replace(".ends", f"Vshift vbp_shifted vbp DC {shift}\n.ends", 1)
    int1, count = re.subn(r"\blpf_ota$", "lpf_ota_shifted", Path("cells/lpf_int1.spice").read_text(), flags=re.M)
    if count != 1:
        raise bench.BenchError("lpf_int1 has no single lpf_ota instance")
    (folder / "ota_shifted.spice").write_text(ota + "\n")
    (folder / "int1_shifted.spice").write_text(int1)
    return folder / "ota_shifted.spice", folder / "int1_shifted.spice"


def run(folder, name, shift):
    ota, int1 = copies(folder, shift)
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                ota=ota, int1=int1, includes=bench.includes(CELLS, folder),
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

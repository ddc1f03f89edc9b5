#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# int5.py   Settled DC gain of lpf_int5 against its unit ratio
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from lpf import bench, integrator

PERIOD  = 7.8125e-6
RESET   = 4              # periods in reset before release
SETTLE  = 80             # periods at each input level, 3.4e-6 of a step left
AVERAGE = 16             # samples averaged at the end of each level
LEVEL   = 0.2            # V, differential input at I4, then its negative

DECK = """* int5: lpf_int5 as a lossy integrator, DC at I4, two levels
.include {header}
.include {netlist}

.options method=gear reltol=1e-4 klu
.param period = {period}
.param half   = {{period/2}}
.param gap    = 20n
.param edge   = 2n
.param early  = 5n
.param high   = {{half-gap-edge}}
.param release = {{{reset}*period}}
.param switch  = {{release+{settle}*period}}

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
Vdd      vdd      0  {{vdd}}
Xbias    vbp vbpc vbn vbnc vcmc vcmc vcmi vcmo vdd 0 lpf_bias
.nodeset v(vbn)=0.6 v(vbp)={{vdd-0.7}} v(vbpc)={{vdd-0.95}} v(vbnc)=0.9 v(xbias.core_g)={{vdd-0.55}}

* ---------------------------------------------------------------------------
* Phases through the clock drivers' impedance
* ---------------------------------------------------------------------------
* Odd integrators transfer in ph1. The chopper changes in the gap before ph1,
* breaking 6 ns before it makes.
Vph1     ph1_s    0  PULSE(0 {{vdd}} {{gap/2}} {{edge}} {{edge}} {{high}} {{period}})
Vph1_n   ph1_n_s  0  PULSE({{vdd}} 0 {{gap/2}} {{edge}} {{edge}} {{high}} {{period}})
Vph1e    ph1e_s   0  PULSE(0 {{vdd}} {{gap/2}} {{edge}} {{edge}} {{high-early}} {{period}})
Vph1e_n  ph1e_n_s 0  PULSE({{vdd}} 0 {{gap/2}} {{edge}} {{edge}} {{high-early}} {{period}})
Vph2     ph2_s    0  PULSE(0 {{vdd}} {{half+gap/2}} {{edge}} {{edge}} {{high}} {{period}})
Vph2_n   ph2_n_s  0  PULSE({{vdd}} 0 {{half+gap/2}} {{edge}} {{edge}} {{high}} {{period}})
Vph2e    ph2e_s   0  PULSE(0 {{vdd}} {{half+gap/2}} {{edge}} {{edge}} {{high-early}} {{period}})
Vph2e_n  ph2e_n_s 0  PULSE({{vdd}} 0 {{half+gap/2}} {{edge}} {{edge}} {{high-early}} {{period}})
Vcha     cha_s    0  PULSE(0 {{vdd}} 2n {{edge}} {{edge}} {{period-10n}} {{2*period}})
Vcha_n   cha_n_s  0  PULSE({{vdd}} 0 2n {{edge}} {{edge}} {{period-10n}} {{2*period}})
Vchb     chb_s    0  PULSE(0 {{vdd}} {{period+2n}} {{edge}} {{edge}} {{period-10n}} {{2*period}})
Vchb_n   chb_n_s  0  PULSE({{vdd}} 0 {{period+2n}} {{edge}} {{edge}} {{period-10n}} {{2*period}})
Vreset   reset_s  0  PWL(0 {{vdd}} {{release-edge}} {{vdd}} {{release}} 0)
Vreset_n reset_n_s 0 PWL(0 0 {{release-edge}} 0 {{release}} {{vdd}})
{drivers}

* ---------------------------------------------------------------------------
* Input from I4 through int4's output impedance
* ---------------------------------------------------------------------------
Vi4p     i4p_s    0  PWL(0 {{vdd/2+{level}/2}} {{switch}} {{vdd/2+{level}/2}} {{switch+edge}} {{vdd/2-{level}/2}})
Vi4n     i4n_s    0  PWL(0 {{vdd/2-{level}/2}} {{switch}} {{vdd/2-{level}/2}} {{switch+edge}} {{vdd/2+{level}/2}})
Ri4p     i4p_s    i4p  1k
Ri4n     i4n_s    i4n  1k
Ci4p     i4p      0    2p
Ci4n     i4n      0    2p

* ---------------------------------------------------------------------------
* Integrator and its loads in the filter
* ---------------------------------------------------------------------------
Xdut     i4p i4n outp outn vcmi vcmo vbp vbpc vbn vbnc vcmc
+        ph1 ph1_n ph1e ph1e_n ph2 ph2_n ph2e ph2e_n cha cha_n chb chb_n reset reset_n vdd 0 lpf_int5
.ic v(xdut.cmc)=0.55
Cload_p  outp     0    2p
Cload_n  outn     0    2p

* int4's branch from V5: sampled in ph1, dumped into int4's summing node,
* held here at vcmi, in ph2
XMs5p_n  outn  ph1    b5p  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs5p_p  outn  ph1_n  b5p  vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMs5n_n  outp  ph1    b5n  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs5n_p  outp  ph1_n  b5n  vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMr5p_n  b5p   ph2    vcmo 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr5p_p  b5p   ph2_n  vcmo vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMr5n_n  b5n   ph2    vcmo 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr5n_p  b5n   ph2_n  vcmo vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC5p     t5p   b5p    sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
XC5n     t5n   b5n    sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
XMt5p_r  t5p   ph1e   vcmi 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt5n_r  t5n   ph1e   vcmi 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt5p_d  t5p   ph2e   vcmi 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt5n_d  t5n   ph2e   vcmi 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(outp) v(outn) v(i4p) v(i4n)
.options interp
.tran {{period/16}} {{switch+{settle}*period}}

.control
run
wrdata int5.dat v(outp) v(outn) v(i4p) v(i4n)
.endc
.end
"""
CLOCKS = ["ph1", "ph1_n", "ph1e", "ph1e_n", "ph2", "ph2_n", "ph2e", "ph2e_n",
          "cha", "cha_n", "chb", "chb_n", "reset", "reset_n"]
DRIVER = 300              # Ohm, clock buffer output
FROM5_UNITS = 16          # int4's from5 array, units a side


def main():
    folder = bench.run_folder()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    ratio = integrator.unit_ratio(netlist.read_text(errors="replace"), "from4", "self")

    # One unit of W = L = 15.65 um scaled up to int4's from5 array
    side = round(float(np.sqrt(FROM5_UNITS)) * 15.8 - 0.15, 3)
    drivers = "\n".join(f"R{name:<8} {name}_s {name} {DRIVER}\nCwire_{name:<8} {name} 0 120f" for name in CLOCKS)
    deck = folder / "int5.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, period=PERIOD,
                                reset=RESET, settle=SETTLE, level=LEVEL, drivers=drivers, side=side))
    bench.ngspice(deck)

    times, columns = bench.read_wrdata(folder / "int5.dat", 4)
    samples = bench.ladder_samples(times, columns, 2 * SETTLE, release=RESET * PERIOD, period=PERIOD)
    output = samples[:, 0] - samples[:, 1]
    source = samples[:, 2] - samples[:, 3]
    gain = integrator.two_level_gain(output[:SETTLE], source[:SETTLE], output[SETTLE:], source[SETTLE:], AVERAGE)
    print(f"unit_ratio = {ratio:.6f}")
    print(f"gain = {gain:.6f}")
    print(f"gain_error_pct = {(gain / ratio - 1) * 100:.4f}")


if __name__ == "__main__":
    bench.script(main)

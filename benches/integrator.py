#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# integrator.py   Gain or transfer step of one drawn integrator
# ---------------------------------------------------------------------------
import argparse
import os
import re
from pathlib import Path

import numpy as np

from lpf import bench, integrator

PERIOD    = 7.8125e-6
RESET     = 4            # periods in reset before release
SETTLE    = 80           # lossy: periods at each input level, 3.4e-6 of a step left
TRANSFERS = 12           # lossless: transfers at each input level
AVERAGE   = 16           # lossy: samples averaged at the end of each level
STEPS     = 8            # lossless: steps averaged at the end of each level
LEVEL     = 0.2          # V, differential input, then its negative
DRIVER    = 300          # Ohm, clock buffer output

# ---------------------------------------------------------------------------
# Integrators
# ---------------------------------------------------------------------------
# Driven branch and its pins, the other source pins (held at mid-supply),
# and the ratio's arrays. The lossy integrators settle to a DC gain, the
# lossless ones ramp by one step a transfer.
BENCHES = {
    "lpf_int1": {"lossy": True,  "driven": ("inp", "inn"), "held": ("i2p", "i2n"), "ratio": ("input", "self")},
    "lpf_int2": {"lossy": False, "driven": ("v1p", "v1n"), "held": ("v3p", "v3n"), "ratio": ("from1", "integrate")},
    "lpf_int3": {"lossy": False, "driven": ("i2p", "i2n"), "held": ("i4p", "i4n"), "ratio": ("from2", "integrate")},
    "lpf_int4": {"lossy": False, "driven": ("v3p", "v3n"), "held": ("v5p", "v5n"), "ratio": ("from3", "integrate")},
    "lpf_int5": {"lossy": True,  "driven": ("i4p", "i4n"), "held": (),             "ratio": ("from4", "self")},
}
OUTPUT_LOAD = {"lpf_int5": "2p"}     # the filter's output pins
CLOCKS = ["ph1", "ph1_n", "ph1e", "ph1e_n", "ph2", "ph2_n", "ph2e", "ph2e_n",
          "cha", "cha_n", "chb", "chb_n", "reset", "reset_n"]

DECK = """* {title}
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
.param switch  = {{{switch}}}

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
Vdd      vdd      0  {{vdd}}
Xbias    vbp vbpc vbn vbnc vcmc vcmc vcmi vcmo vdd 0 lpf_bias
.nodeset v(vbn)=0.6 v(vbp)={{vdd-0.7}} v(vbpc)={{vdd-0.95}} v(vbnc)=0.9 v(xbias.core_g)={{vdd-0.55}}

* ---------------------------------------------------------------------------
* Phases through the clock drivers' impedance
* ---------------------------------------------------------------------------
* The chopper changes in the gap before ph1, breaking 6 ns before it makes.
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
* Sources through the driving stage's output impedance
* ---------------------------------------------------------------------------
{sources}

* ---------------------------------------------------------------------------
* Integrator and its loads in the filter
* ---------------------------------------------------------------------------
Xdut     {ports} {block}
.ic v(xdut.cmc)=0.55
{loads}

.save v(outp) v(outn) v({plus}) v({minus})
.options interp
.tran {{period/16}} {{{stop}}}

.control
run
wrdata {name}.dat v(outp) v(outn) v({plus}) v({minus})
.endc
.end
"""

# A branch of the next stage: sampled while this integrator transfers,
# dumped into that stage's summing node, held here at vcmi
LOAD = """XMs{tag}p_n  outn  {sampled}    b{tag}p  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs{tag}p_p  outn  {sampled}_n  b{tag}p  vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMs{tag}n_n  outp  {sampled}    b{tag}n  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs{tag}n_p  outp  {sampled}_n  b{tag}n  vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMr{tag}p_n  b{tag}p   {returned}    vcmo 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr{tag}p_p  b{tag}p   {returned}_n  vcmo vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMr{tag}n_n  b{tag}n   {returned}    vcmo 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr{tag}n_p  b{tag}n   {returned}_n  vcmo vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC{tag}p     t{tag}p   b{tag}p    sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
XC{tag}n     t{tag}n   b{tag}n    sky130_fd_pr__cap_mim_m3_1 W={side} L={side}
XMt{tag}p_r  t{tag}p   {sampled}e  vcmi 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt{tag}n_r  t{tag}n   {sampled}e  vcmi 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt{tag}p_d  t{tag}p   {returned}e   vcmi 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt{tag}n_d  t{tag}n   {returned}e   vcmi 0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"""


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def ports(block):
    text = Path(f"cells/{block}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{block}\s+((?:.*\n\+.*)*.*)$", text, re.M)
    if not match:
        raise bench.BenchError(f"cells/{block}.spice has no .subckt {block}")
    return match[1].replace("\n+", " ").split()


def next_stages(number):
    """(integrator, units a side) of every branch that samples lpf_intN's output."""
    found = []
    for other in range(1, 6):
        text = Path(f"cells/lpf_caps{other}.spice").read_text()
        units = len(re.findall(rf"^XCfrom{number}_p\d+\s", text, re.M))
        if other != number and units:
            found.append((other, units))
    return found


def sources(setup, cm):
    """The driven pins step from +LEVEL to -LEVEL at 'switch'; the others hold."""
    plus, minus = setup["driven"]
    lines = [f"V{plus:<7} {plus}_s 0  PWL(0 {{{cm}+{LEVEL}/2}} {{switch}} {{{cm}+{LEVEL}/2}} {{switch+edge}} {{{cm}-{LEVEL}/2}})",
             f"V{minus:<7} {minus}_s 0  PWL(0 {{{cm}-{LEVEL}/2}} {{switch}} {{{cm}-{LEVEL}/2}} {{switch+edge}} {{{cm}+{LEVEL}/2}})"]
    for net in setup["held"]:
        lines.append(f"V{net:<7} {net}_s 0  {{{cm}}}")

    # The filter's input source is 1 kOhm, an integrator's output about
    # 1 kOhm with 2 pF of wiring and plates
    for net in (plus, minus) + setup["held"]:
        lines.append(f"R{net:<7} {net}_s {net} 1k")
        if net not in ("inp", "inn"):
            lines.append(f"C{net:<7} {net} 0 2p")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="gain or transfer step of one drawn integrator")
    parser.add_argument("block", choices=sorted(BENCHES))
    block = parser.parse_args().block
    setup, number = BENCHES[block], int(block[-1])
    name = f"int{number}"
    folder = bench.run_folder()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    ratio = integrator.unit_ratio(netlist.read_text(errors="replace"), *setup["ratio"])

    # Odd integrators transfer in ph1, even ones in ph2
    transfer, sample = ("ph1", "ph2") if number % 2 else ("ph2", "ph1")
    release = RESET * PERIOD
    if setup["lossy"]:
        switch = f"release+{SETTLE}*period"
        stop = f"switch+{SETTLE}*period"
    else:
        # The source changes while its branch transfers, between the samples
        # of transfers TRANSFERS - 1 and TRANSFERS
        switch = f"release+{TRANSFERS - 1 + (0.25 if number % 2 else 0.75)}*period"
        stop = f"release+{2 * TRANSFERS + 1}*period"

    # Loads: each next stage's branch as one capacitor of its units' area
    loads = []
    for other, units in next_stages(number):
        side = round(float(np.sqrt(units)) * 15.8 - 0.15, 3)
        loads.append(LOAD.format(tag=other, sampled=transfer, returned=sample, side=side))
    if block in OUTPUT_LOAD:
        loads.append(f"Cload_p  outp     0    {OUTPUT_LOAD[block]}\nCload_n  outn     0    {OUTPUT_LOAD[block]}")

    drivers = "\n".join(f"R{clock:<8} {clock}_s {clock} {DRIVER}\nCwire_{clock:<8} {clock} 0 120f" for clock in CLOCKS)
    plus, minus = setup["driven"]
    title = f"{name}: {block} as a {'lossy' if setup['lossy'] else 'lossless'} integrator, two levels at {plus} and {minus}"
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=netlist, period=PERIOD,
                                reset=RESET, switch=switch, stop=stop, drivers=drivers,
                                sources=sources(setup, "vdd/2"), ports=" ".join("0" if net == "vss" else net for net in ports(block)),
                                block=block, loads="\n\n".join(loads), plus=plus, minus=minus, name=name))
    bench.ngspice(deck)
    times, columns = bench.read_wrdata(folder / f"{name}.dat", 4)

    if setup["lossy"]:
        samples = bench.ladder_samples(times, columns, 2 * SETTLE, release=release, period=PERIOD)
        output = samples[:, 0] - samples[:, 1]
        source = samples[:, 2] - samples[:, 3]
        gain = integrator.two_level_gain(output[:SETTLE], source[:SETTLE], output[SETTLE:], source[SETTLE:], AVERAGE)
        print(f"unit_ratio = {ratio:.6f}")
        print(f"gain = {gain:.6f}")
        print(f"gain_error_pct = {(gain / ratio - 1) * 100:.4f}")
        return

    # One sample a period at the end of the hold phase, where the output has
    # settled from the last transfer and the branch holds the next source value
    start = release - (PERIOD if number % 2 else PERIOD / 2)
    samples = bench.ladder_samples(times, columns, 2 * TRANSFERS + 1, release=start, period=PERIOD)
    output = samples[:, 0] - samples[:, 1]
    source = samples[:, 2] - samples[:, 3]
    step = integrator.step_gain(output[:TRANSFERS + 1], source[:TRANSFERS], output[TRANSFERS:], source[TRANSFERS:-1], STEPS)
    print(f"unit_ratio = {ratio:.6f}")
    print(f"step = {step:.6f}")
    print(f"step_error_pct = {(step / ratio - 1) * 100:.4f}")


if __name__ == "__main__":
    bench.script(main)

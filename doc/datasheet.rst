=======================
Imari-lowpass datasheet
=======================

1. Design
=========

Imari-lowpass is a fully differential, chopper-stabilized switched-capacitor
lowpass filter for the audio front end of a hearing-aid chip on SKY130. It
realizes a fifth-order Chebyshev ladder with 0.1 dB ripple and a 3.4 kHz
edge as five leapfrog integrators clocked at 128 kHz. Each integrator holds a
folded-cascode OTA whose input pair, folding nodes and PMOS loads are chopped
at 64 kHz, so offset and flicker noise move to the odd harmonics of 64 kHz,
far above the audio band. A switched-capacitor common-mode feedback holds
each integrator's outputs at vcmo, and bottom-plate transmission gates with
MIM capacitors make the branches insensitive to strays. A constant-gm bias
with its start-up circuit feeds every integrator, and a transistor-level
clock generator makes the two non-overlapping phases, their early copies,
the chopper states and the integrator reset. A small logic block, lpf_ctrl,
counts clock periods after reset or a chopper-mode change and raises ready
once the output has settled.

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Block
     - Content
   * - lpf_ota
     - folded cascode with a pfet_01v8_lvt pair, choppers at the gates, the
       folding nodes and the loads
   * - lpf_cmfb
     - switched-capacitor common-mode feedback, refreshed in the transfer
       phase
   * - lpf_tg
     - transmission gate of nfet_01v8_lvt and pfet_01v8_lvt
   * - lpf_int1 to lpf_int5
     - integrator with OTA, CMFB, bottom-plate switches and reset switches
   * - lpf_caps1 to lpf_caps5
     - unit MIM arrays of each integrator (0.5 pF units, 616 pF per side)
   * - lpf_bias
     - constant-gm bias on res_high_po with start-up, cascode biases, vcmi,
       vcmo and the CMFB reference vcmc from a replica of the OTA's half
       circuit
   * - lpf_clkgen
     - non-overlapping phases with early phases, chopper divider, reset
       release, chopper mode
   * - lpf_ctrl
     - settling counter with the ready output in SystemVerilog, synthesized
       to sky130_fd_sc_hd by the OpenROAD flow and simulated in every
       whole-filter run as that netlist through ngspice's d_cosim
   * - lpf_top
     - the filter

A real-number model of the filter in SystemVerilog (``model/lpf_model.sv``,
described in ``doc/model.rst``) takes its capacitor ratios from the
netlist and its OTA gain, swing and noise from block runs at each corner.
It carries the rows that the specification sets on the model.

Odd integrators transfer in ph1 and even ones in ph2. Capacitor ratios come
from the node-scaled discrete-time ladder, and the terminations are fully
delayed branches. All five integrators are drawn (section 8), and every
whole-filter figure was simulated with their extractions in place of their
schematics, each with its parallel fingers merged. The other blocks are
simulated as schematics.

2. Ports
========

The filter's ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 V to 1.9 V, one supply for analog and logic
   * - inp, inn
     - input
     - differential input, 1.4 Vpp full scale, common mode 0.75 V to
       0.95 V at full scale and 0.6 V to 1.2 V at up to 0.1 V peak a side
   * - outp, outn
     - output
     - differential output, common mode vcmo (vdd/2), load 2 pF per side
   * - clk
     - input
     - 128 kHz master clock, duty 45 % to 55 %, 5 ns edges (section 3)
   * - rst_n
     - input
     - asynchronous reset, active low, released on the first rising clk
       edge after a falling edge that saw it high
   * - chop_off
     - input
     - production test, active high, chopper frozen in state A
   * - ready
     - output
     - high once the output has settled after reset or a change of the
       chopper mode

The input range keeps every input switch between 0.4 V and 1.3 V, where the
switch_resistance row holds the unit switch to 3 kOhm. At full scale each
input swings 0.35 V about the common mode, which therefore stays within
0.75 V to 0.95 V. Every bench drives 0.9 V and 50 % duty, and ``make
review-range`` ran the twotone bench once at ss_cold with 1.2 V and 45 %
and once at ff_hot with 0.6 V and 55 %, within the limits of every row
that the twotone bench carries (the design review, section 6).

3. Modes
========

The filter runs from 0 C to 70 C. Its modes are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Mode
     - rst_n
     - chop_off
     - Behaviour
   * - reset
     - 0
     - any
     - summing nodes held at vcmi, each integrator's outputs shorted
       together while its CMFB holds them at vcmo, ready low
   * - normal
     - 1
     - 0
     - filtering, chopping at 64 kHz
   * - chopper test
     - 1
     - 1
     - chopper frozen in state A, the un-chopped offset appears at the
       output

lpf_clkgen latches chop_off once a period, on the fall of ph2, and hands
the latched mode to lpf_ctrl, so both act at one instant. ready falls with
reset and with every change of the latched mode, and it is held low
whenever chop_off differs from the latched mode, so a tester that changes
the pin never reads a stale ready. lpf_ctrl takes clk and chop_off as
lpf_clkgen has buffered them, because its cells allow edges of 1.5 ns at
most. The clock bench and the whole-filter benches drive clk with 5 ns
edges, and the clock bench holds the buffered edges within the 1.2 ns that
lpf_ctrl's timing constraints assume (the ctrl_slew row). With 20 ns edges
at clk the buffered clk's edges exceed 1.2 ns, because lpf_clkgen passes
clk through an RC and only two inverters.

lpf_ctrl samples reset and the mode on the falling clk edge, half a period
from their changes, and raises ready on the 240th falling edge, 239.5
periods after release or after the last change of the mode. The logic bench
runs lpf_ctrl around the model with the least OTA gain that the design's
rows allow and a 5 mV offset at int1, and holds ready low until the output
is within 0.7 mV (0.1 % of the full-scale peak) of its settled value, after
reset and after every change of chop_off, including pulses shorter than a
period and a pin toggled every period.

4. Results
==========

Every figure below comes from the continuous-integration run of commit
fa0d6ac on a clean clone (``signoff run`` of ``signoff/lpf.toml`` and of
``signoff/lpf_int1.toml`` to ``signoff/lpf_int5.toml``), and each row names
the bench that made it and what it simulated. Rows from the model are
marked so, noise is an estimate from .noise of lpf_ota and the sampled-data
budget, and every whole-filter bench simulates the transistors of every
block with the five integrators' merged extractions in place of their
schematics and lpf_ctrl's synthesized netlist in Icarus. The rows of the
specification are given in the table below. Where a bench runs on fewer
corners, or over mismatch samples, the worst sample is shown.

.. include:: results_specification.rst

The design's own rows, which hold the blocks to the budgets of their
design, are given in the table below.

.. include:: results_design.rst

5. Output timing
================

The output is a sampled-data signal. Odd integrators transfer in ph1, so
lpf_int5's outputs take their new value after the rising clk edge, and
after the falling edge they depart from the held value and return to it.
Every bench reads one sample a period, a sixteenth of a period before the
rising edge, at the end of ph2. The tables below give, for each clk edge, the change of the
held value, the largest excursion from it, the time after the edge at which
the output stays within 1 mV of it, and the valid window left from then to
the next edge, over the last 255 periods of the twotone run and the last
256 of the full-scale run. A sampling instant or a smoothing stage placed in
the valid window reads the settled output.

The twotone bench of the run of section 4, 1 kHz and 8 kHz at 0.05 V a
side each, gives the figures in the table below.

.. include:: results_timing.rst

The full-scale sine gives the figures in the table below. The tt column
comes from the run of section 4, and ss_cold and ff_hot from ``make
fullscale-corners`` on commit 4a50f2c, whose circuits and benches are those
of that run. The supply power is the current from vdd times vdd. lpf_ctrl
is simulated through d_cosim, whose cells draw nothing from vdd, so its
share is not in these figures.

.. include:: results_fullscale.rst

The full-scale sine starts at zero phase on the release edge. Each THD
figure, here and in section 4, has the ladder's decaying start-up modes
fitted out of the window of the last 256 samples. A plain DFT of the same
window reads the run's thd_plain_db, which is dominated by that start-up
ringing and not by distortion.

The chopper moves each OTA's offset to 64 kHz, half the clock, and at the
output it appears as a tone whose sign alternates from one sample to the
next. It is not part of the offset row, which averages whole chopper
periods. The offset bench reads its amplitude from the last 64 samples of
each mismatch sample at tt. The figures of the run of section 4 are given
in the table below. The largest amplitude of these six samples is about
50 dB below the full-scale peak of 0.7 V. The amplitude follows mismatch
and is larger in other samples. A stage that averages two consecutive
samples removes the tone.

.. include:: results_residue.rst

6. Noise
========

The in-band noise is estimated from .noise of lpf_ota at each corner,
because ngspice has no periodic noise analysis and its devices are silent in
transient. The budget refers each integrator's sampled kT/C noise and its
OTA's sampled wideband noise to the output through the ladder, folds the
chopped devices' flicker around the odd harmonics of 64 kHz and leaves the
cascodes' flicker unchopped. Its shares are given in the table below.

.. include:: results_noise.rst

The model draws the same variances as seeded sequences and reads about 1 uVrms
more at each corner, because it also carries the input error that appears
at each OTA's output and is sampled by the neighbouring branches. Its
dynamic range is the one the specification judges.

7. Curves
=========

The curves are drawn by ``doc/plots.py`` from the run of section 4. The
response of the model at each corner, with the transistor figures at 1 kHz
and 8 kHz, is shown below.

.. image:: response.png

The passband of the model from 100 Hz to 3.4 kHz in steps of 100 Hz, with
the transistor gains at 1 kHz from the twotone bench and the full-scale
gain at tt, is shown below on a scale of 0.5 dB.

.. image:: passband.png

The spectrum of the full-scale output at tt, over the last 256 clock periods
of the 3 ms run with the fitted start-up ringing taken out, is shown below.

.. image:: spectrum.png

The noise budget's shares at the three corners are shown below.

.. image:: noise.png

8. Layout
=========

Each integrator is drawn by ``layout/lpf_int.py`` with the same placement of
the OTA, the CMFB and the switches, the input pair in common centroid with
few wide fingers, and its own MIM arrays in a common-centroid placement with
a ring of dummy units. Every port is labelled on metal in the top cell, and
each integrator has a LEF written from its layout.

.. include:: results_layout.rst

The five drawn integrators, lpf_int1 to lpf_int5 from left to right at one
scale, are shown below.

.. image:: integrators.png

9. Open items
=============

The items below are not met or not yet built, each with its reason, as
``signoff/pending`` lists them.

.. literalinclude:: ../signoff/pending
   :language: text

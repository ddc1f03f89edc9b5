===============================
Real-number model of the filter
===============================

1. Design
=========

``model/lpf_model.sv`` is a discrete-time model of the five leapfrog
integrators in SystemVerilog reals, run in Icarus (``iverilog -g2012``).
Each integrator keeps the charge on the summing-node side of its integrating
capacitor, normalised to C_I. Odd integrators transfer on the rising clock
edge (ph1) and even ones on the falling edge (ph2). Every branch uses the
value that its source held as the phase before ended, and the input is taken
at the rising edge. With infinite gain and no noise the model's output
samples equal the ladder of ``lpf/ladder.py`` to 1e-12 V.

In a transfer the branch charges join the summing node, and the OTA settles
with its input at e - v/A, where e is the input error (chopped offset and
flicker, unchopped cascode flicker and the sampled wideband noise) and A is
the DC gain. The output is clipped at the swing limit, after which the
summing node takes the difference. When the branches open they leave with
the charge of the summing node's final voltage, so an input error leaves the
sum of the branch ratios times itself on C_I, as the offset gain of
``lpf/ladder.py`` assumes. In the hold phase the OTA sees C_I and the
summing-node wiring only.

The chopper is a sign of +1 (state A) or -1 (state B) applied to the offset
and flicker of every integrator. It is +1 in the period of release and
toggles on each later rising edge, unless chop_mode is high, which holds it
at +1 from the next rising edge on.

Sampled noise is drawn from seeded Gaussian sequences, one stream for each
integrator and another for its flicker. Each transfer adds the kT/C
variance of the integrator's branches to its charge, and the OTA's wideband
noise held at the end of the transfer and of the hold phase enters as an
input error. Flicker is a sum of five first-order sections a decade apart
from 100 Hz, each with ln(10) times the flicker coefficient as its
variance, which follows K/f within about 0.6 dB.

2. Ports
========

The ports are listed in the table below. The control logic's bench
instantiates the model with exactly these.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - clk
     - input logic
     - 128 kHz master clock, both edges mark half periods
   * - reset
     - input logic
     - high holds every state at zero differential, a falling reset starts filtering
   * - chop_mode
     - input logic
     - high freezes the chopper in state A from the next rising edge
   * - input_voltage
     - input real
     - differential input, V
   * - output_voltage
     - output real
     - differential output of the fifth integrator, V

The parameter file and the seed come in by plusargs, ``+parameters=FILE``
and ``+seed=N`` (1 when absent). A missing file, a missing, repeated or
unknown key, a line that is not a name and a number, or a gain or swing that
is not positive stops the run with ``$fatal``.

3. Parameter file
=================

``lpf/model.py`` writes one line a key, as a name and a number. The keys are
given in the table below, each integrator's quantity with its number
(``gain_3``).

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Source at the corner
   * - branch_K_S
     - C_b / C_I
     - arrays of the netlist, sign traced through lpf_top and lpf_intK (source 0 is the input)
   * - parasitic_K
     - C / C_I
     - summing-node wiring of the noise budget (0.2 pF) over C_I at the nominal MIM density
   * - gain_K
     - V/V
     - lpf_ota open loop, .ac at 1 Hz with its input at the balance offset
   * - swing_K
     - V
     - lpf_ota open loop, .dc, differential output where the incremental gain falls to a tenth of its value at balance, the smaller side
   * - offset_K
     - V
     - lpf_ota open loop, .dc, input of zero output (systematic only)
   * - flicker_K, cascode_K
     - V^2
     - .noise of lpf_ota, median of density times frequency from 100 Hz to 10 kHz
   * - ktc_K, transfer_noise_K, hold_noise_K
     - V^2
     - the noise budget of ``lpf/budget.py`` at the corner
   * - use_offsets, use_flicker, use_noise
     - 0 or 1
     - switches, all on in the model bench

The OTA's gain, swing and offset come from one open-loop run of lpf_ota
with the chopper held in state A, so every integrator carries the same
values.

4. Figures
==========

The model bench (``make model``) simulates lpf_ota open loop and its
.noise, writes the parameter file and runs the model twice. The two-tone
run repeats the stimulus of the twotone bench (1 kHz and 8 kHz, 0.1 V peak
each, from release, the last 256 periods fitted with the ladder's modes),
with offsets, flicker and noise off. The noise runs take four records of
32768 periods with the input at zero, seeds 101 to 104, after 1024 periods
of settling, and average their in-band power from 0.3 kHz to 3.4 kHz. The
table below gives the model bench of the continuous-integration run of
commit 70c314f, beside the noise bench's estimate at the same corner from
the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA gain
     - Swing
     - gain_1k
     - atten_8k
     - Noise, model
     - dr
     - Noise, budget
     - dr_estimate
   * - tt
     - 69.29 dB
     - 1.023 V
     - -0.052 dB
     - 41.177 dB
     - 33.40 uVrms
     - 83.42 dB
     - 32.21 uVrms
     - 83.73 dB
   * - ss_cold
     - 69.67 dB
     - 1.023 V
     - -0.051 dB
     - 41.176 dB
     - 29.89 uVrms
     - 84.38 dB
     - 28.81 uVrms
     - 84.70 dB
   * - ff_hot
     - 68.18 dB
     - 1.001 V
     - -0.054 dB
     - 41.181 dB
     - 37.23 uVrms
     - 82.47 dB
     - 35.94 uVrms
     - 82.78 dB

The model reads 3 % to 4 % more noise than the budget. Failure note 29
gives the paths that the two treat differently. ``make review-r8`` holds the
model's passband against the ideal Chebyshev prototype (section R8 of the
design review).

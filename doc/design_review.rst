==============================
Design review of imari-lowpass
==============================

1. Findings and their coverage
==============================

The plan was reviewed before any design work, and a second reading of the
plan and the specification added two cases (S1 and S2). The review of the
first landing added L1 to L3, the review of the changed plan C1 to C5,
and the review of the plan beyond the specification W1 to W4. The table below gives
each failing case, its severity, the fix and the test or run that covers it,
with the result of that run in this revision. A run named ``signoff run`` is
the continuous-integration run of ``signoff/lpf.toml``; ``make review-rN``
runs are design-review make targets outside it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A sine started from reset leaves 3.7 kHz ringing in the THD window,
       -68 dBc for a zero-phase start and -58 dBc for a 90 degree start.
     - blocker
     - Reset released on a clock edge, sine at zero phase on it. The THD fit
       also carries the ladder's own damped modes, so the start-up ringing
       is not counted as distortion.
     - Unit tests: the ideal ladder's output reads -302.6 dBc with its modes
       (-68.3 dBc without), and a 0.1 % third harmonic with 5 % ringing at the
       slowest pole reads -60.000 dBc. With the redrawn lpf_int5 extracted,
       ``make filter`` at tt read -76.45 dBc (-69.2 dBc without the modes,
       floor -300.8 dBc) and the 90 degree run (``make review-r1``)
       -76.38 dBc (-57.5 dBc without the modes), with gain_fs -0.023 dB and
       clock_faults 0 in both. The start phase moved THD by 0.07 dB, met.
       With the larger cascode branch of failure note 28 ``make filter``
       read -89.29 dBc (-68.0 dBc without the modes), gain_fs -0.028 dB and
       clock_faults 0, and the 90 degree run was not repeated.
   * - R2
     - Unchopped PMOS loads give 2.7 mV of output offset, sigma.
     - major
     - A third chopper between each load and its cascode.
     - ``make review-r2`` (2 mV in series with one int1 load gate, no other
       mismatch) with the extracted lpf_int5 at tt: the output mean moved
       0.0001 mV (limit 0.1 mV), met, with clock_faults 0 in both runs.
       Offset row over samples 1 to 6 of the 30-sample run: 0.122 mV to
       0.312 mV, met, clock_faults 0 in every sample. The 30-sample run is
       in section 4. These runs predate the larger cascode branch of
       failure note 28, and R2's deck then simulated lpf_int5's schematic
       (its bench now lists the extraction). R2 was not rerun.
   * - R3
     - Outputs shorted in reset with the CMFB clamped leave the common mode
       undefined.
     - major
     - Summing nodes to vcmi in reset, CMFB still clocked, outputs shorted
       to each other while the running CMFB holds their common mode. The
       CMFB refreshes against vcmc from a replica of the OTA's half circuit
       (L3), and the reference string carries 40 uA.
     - reset bench, rows reset_cm and release_cm at every corner, with the
       redrawn lpf_int5 extracted (``make bench BENCH=reset`` at each
       corner): 2.94, 3.04 and 3.70 mV in reset (met) and 1.43, 2.19 and
       2.15 mV after release at tt, ss_cold and ff_hot (missed, listed with
       three attempts in failure note 21). The first drawing read 24 mV to
       30 mV in reset (failure note 26). With the larger cascode branch
       current of failure note 28 the bench at tt read 2.81 mV in reset and
       1.47 mV after release, and the other corners were not rerun.
   * - R4
     - At ss_cold the stack has no headroom for 0.25 V per device.
     - major
     - 0.2 V per device, 20 mV per chopper, lvt pair and switches.
     - ota_dc bench at every corner, rows gain_swing (60 dB at 0.37 V per
       side) and saturation: 65.8, 66.3 and 63.7 dB, margins 137, 131 and
       137 mV at tt, ss_cold and ff_hot, met. The full-scale run at ss_cold
       (second half of ``make review-r4``) with the extracted lpf_int5 read
       thd -82.29 dBc (-69.1 dBc without the modes), gain_fs -0.037 dB,
       power 0.440 mW and clock_faults 0. It read -61.5 dBc before the
       larger cascode branch current of failure note 28.
   * - R5
     - The CPU budget left out fault reruns and rested on reltol 1e-3.
     - major
     - Faults on short benches, rate measured before the benches were
       finished, gear integration with a measured tolerance.
     - ``make review-tolerance`` and ``make review-r5``, section 2. The
       full-scale transient runs in ``signoff run`` again. The rates were
       measured before the larger cascode branch of failure note 28.
   * - R6
     - Each OTA also charges the downstream sampling capacitors.
     - minor
     - Settling budgeted at 45 % duty with the downstream capacitors.
     - settling row (loop.tau_us at most 0.35 us): 0.236, 0.281 and
       0.183 us at tt, ss_cold and ff_hot, met. ``make review-r6`` drives a
       full-scale sine at 3.75 kHz, where I2 peaks, and compares I2's
       samples with a run whose phases and tone are ten times slower, with
       the drawn lpf_int5 extracted. It read 0.320 mV at ss_cold (I2 peak
       0.62 V) against the goal of 1.58 mV, met, and 0.514 mV at tt,
       clock_faults 0. The OTAs slewed on a 2.8 uA cascode branch current
       at ss_cold (129.2 mV) until the branch was raised to 8.2 uA there
       (failure note 28).
   * - R7
     - The hold network can leave 18 degrees of phase margin.
     - minor
     - The loop bench measures transfer and hold networks.
     - loop bench at every corner, worst of both networks: 74.4, 78.4 and
       71.6 degrees (common mode 74.5, 73.5 and 75.1) at tt, ss_cold and
       ff_hot, met.
   * - R8
     - The termination correction contradicted the capacitor table.
     - minor
     - Terminations are fully delayed branches at g/(2 pi fc T).
     - ``make review-r8`` at tt runs the model with the corner's lpf_ota
       gain and swing, every multiple of 50 Hz to 3.4 kHz at once at 5 mV
       peak each, and compares each gain with the ideal Chebyshev prototype
       (0.1 dB ripple, 3.4 kHz). The worst deviation was 0.112 dB at
       2.8 kHz against 0.2 dB, met.
   * - R9
     - The noise budget was taken at nominal MIM density.
     - minor
     - Budget at ff_hot with the corner's measured unit capacitance.
     - noise bench in ``signoff run`` prints the kT/C and OTA shares, unit
       test of one branch's kT/C. At ff_hot the estimate is 25.3 uVrms of
       kT/C, 25.4 uVrms of OTA noise and 35.9 uVrms in all.
   * - R10
     - The offset mean from release includes the ladder's step response.
     - minor
     - Mean over the last 32 chopper periods only.
     - Unit test: the ladder's step response reads its final value within
       1 %.
   * - S1
     - The offset row has only a maximum, so a large negative offset passes.
     - major
     - The offset bench prints the magnitude of each sample's mean, before
       the worst is picked.
     - Unit tests: a negative offset reads as its magnitude, and the worst
       of [-5, 1] and [1, -5] is 5.
   * - S2
     - The production test mode is never run on transistors.
     - major
     - A whole-filter bench with a known 5 mV offset at int1's OTA input,
       chop_off asserted once in chopper state A and once in state B.
     - chopoff bench at tt with the extracted lpf_int5 (``make bench
       BENCH=chopoff CORNER=tt``), rows chop_test and chop_test_state:
       14.161 mV asserted in state A and in state B against 14.185 mV
       expected (ratio 0.998), chopper held in state A in both, met. The
       misses of an earlier revision came from the clock faults of failure
       note 22.
   * - L1
     - ngspice's trapezoidal rule, and gear after a long step, let latches
       of lpf_clkgen flip inside one step at a clock edge (one-period resets,
       runt and slipped chopper states).
     - blocker
     - Every clocked transient on gear. lpf_clkgen rebuilt with
       resistor-kept latches and edge-triggered flip-flops clocked by the
       fall of ph2 (failure note 22). clock_faults counted in every
       whole-filter bench.
     - Rows clock_faults_* in ``signoff run``: 0 in fullscale, twotone (three
       corners), offset (six samples), reset (three corners), chopoff, and
       the 320-period clock bench at three corners. The review runs count
       them too: 0 in R1, R2, R4, R5, R6, the 30 offset samples and the
       reset bench at the four crossings.
   * - L2
     - The clock generator tripled the filter's CPU cost, and fullscale left
       continuous integration.
     - major
     - Smaller generator (157 MOS against 211), KLU, fullscale back in
       ``signoff run``.
     - ``make review-r5``, section 2: 3.1 times the ideal-clock run with the
       extracted lpf_int5 (3.2 times with its schematic), against the goal
       of 1.5, missed. The full-scale run takes about 23 minutes with
       the extraction on a loaded machine.
   * - L3
     - The CMFB referred to vbn carried the fold sinks' imbalance to the
       outputs.
     - minor
     - Refresh against vcmc from a replica of the OTA's half circuit.
     - Rows reset_cm (met) and release_cm (missed, failure note 21).
   * - C1
     - An extraction lists every drawn finger, which raises every filter
       run's cost.
     - major
     - The pair drawn as 2 x 8 fingers of W 63. The current sources keep
       the schematic's unit W (failure note 26).
     - The extraction holds 115 MOS against 63 schematic instances. 0.2 ms
       of the full-scale sine at tt with the extraction (``make review-r5``,
       section 2) took 350 s of CPU a millisecond, against 280 s
       with the schematic in a run beside it, so Magic's netlist serves and
       the project's own extraction was not needed. With lpf_ctrl's d_cosim
       instance in it and ``set xtrtol=7`` the same 0.2 ms took 494.9 s a
       millisecond on a more loaded machine, and 499.4 s without d_cosim in
       a run beside it (9243 and 9254 time points), so the logic adds no
       measurable cost. Without ``xtrtol`` ngspice cut trtol to 1 and the
       run took 789.6 s (18436 time points). These timings predate the
       larger cascode branch of failure note 28, whose extraction holds
       more fingers.
   * - C2
     - chop_off sampled separately by lpf_clkgen and lpf_ctrl.
     - major
     - lpf_clkgen brings out chop_mode, sampled by the same flip-flop edge
       as the divider.
     - logic bench in ``signoff run`` (row logic_bench): lpf_ctrl runs
       around the model with a stand-in of lpf_clkgen's latches. At every
       clock edge ready must be low while the pin differs from the latched
       mode, and at every period it must be low until the output is within
       0.7 mV of its settled value, after reset and after each chop_off
       change, six pulses shorter than a period and 24 periods of toggling.
       The planted fault that leaves the count running on a mode change
       is caught (193 early rows when run by hand on a patched copy).
   * - C3
     - The vcmc replica loop is a feedback amplifier that no bench checked.
     - major
     - Its loop gain and start measured at every corner.
     - Rows vcmc_pm (83.1, 83.0 and 82.7 degrees) and vcmc_start (3.2, 2.5
       and 4.1 mV) at tt, ss_cold and ff_hot, met.
   * - C4
     - A ready stuck low would pass in 2 ms runs.
     - minor
     - twotone and fullscale last past the count of 240 periods.
     - Rows ready_twotone (every corner) and ready_fullscale (tt) hold
       ready's rise to 239 to 241 periods after release. twotone and
       fullscale at tt read 239.5 periods.
   * - C5
     - The power table misadded and left out the replica.
     - minor
     - Table per OTA with the replica and the 40 uA reference string.
     - Row power at tt from the full-scale run: 0.585 mW, met (0.467 mW
       before the larger cascode branch of failure note 28).
   * - W1
     - With rst_n high across the fall of a power-down pin, the clock
       generator would release reset on its first clock edge, while the
       bias and the references still restart (the reference string alone
       needs about 100 us).
     - major
     - Reset held after every power-down until a bias-good signal from
       lpf_bias, its delay made in the analog domain, and the pin filtered
       by an RC low-pass.
     - Not built in this revision. The wake run at ss_cold and 256 kHz
       belongs to the power-down mode, which is not designed yet.
   * - W2
     - A power goal of 0.50 mW cannot be reached by the reference string
       alone, because the filter draws about 280 uA without it.
     - major
     - Goal of 0.52 mW with the string at full current only in reset and
       through the wake. The OTAs keep their current.
     - Not built in this revision. The row power at tt (0.65 mW) stays met
       in ``signoff run``, and the string's current is unchanged.
   * - W3
     - The CI budget was smaller than its own figures, and a wake counter of
       clocked transistors would add 20 % to 35 % to every filter run.
     - major
     - CI at 25 minutes or less after the run-cost and drawing work,
       judged by a timed clean-clone run. No clocked wake counter.
     - Timed clean-clone runs recorded in section 5 with their three
       longest runs: 25.8 minutes on commit dbecf78, then, with the drawn
       blocks queued beside the filter, 24.98 minutes on f6a2c19, 23.9
       minutes on fa0d6ac, 24.8 minutes on afe9efa, 24.9 minutes on
       ac1c4af and 26.2 minutes on 110e4f1, open.
   * - W4
     - Through d_cosim lpf_ctrl's cells draw nothing from vdd, so a standby
       row and a current table would miss its leakage.
     - minor
     - Standby runs simulate lpf_ctrl's netlist as the kit's standard-cell
       transistors.
     - Not built in this revision. No standby row or current table exists
       yet, and the datasheet's power figures say that lpf_ctrl's share is
       not in them.

2. Simulation rate
==================

Every clocked transient integrates with gear at the default trtol. The
tolerance and the solver were chosen with ``make review-tolerance``: 0.56 ms
of the full-scale sine at tt through the whole filter with the rebuilt
lpf_clkgen and lpf_int5's schematic (that bench includes it), five runs side
by side on one thread each, while a sign-off run shared the machine, so the
CPU times are higher than on an idle machine (the reltol 5e-4 KLU run took
4.3 minutes a millisecond alone in ``make review-r5``). The table below
gives the CPU time per simulated millisecond and the RMS difference of the
ladder's output samples from the reltol 1e-4 run after a gain and delay fit.
None of the runs had a clock fault.

.. list-table::
   :header-rows: 1

   * - Solver and reltol
     - CPU per ms
     - Time points
     - Difference, mV rms
   * - KLU, 1e-4
     - 10.4 min
     - 73648
     - reference
   * - KLU, 2e-4
     - 9.0 min
     - 57395
     - 0.012
   * - KLU, 5e-4
     - 7.7 min
     - 40406
     - 0.038
   * - KLU, 1e-3
     - 5.8 min
     - 28194
     - 0.044
   * - Sparse, 5e-4
     - 9.5 min
     - 40492
     - 0.039

The whole-filter benches run with KLU at reltol 5e-4. Sparse gives the same
samples at 1.24 times the CPU. Reltol 1e-3 would save a quarter of the time
with a difference still far below a -60 dBc harmonic (0.5 mV rms), but it
let latch flips through with the previous generator, so 5e-4 is kept until
longer runs at 1e-3 show no clock fault. .noise stays on Sparse, which is
the only solver that it accepts.

``make review-tolerance`` was run again with the circuits of commit
10f3e20, the rebuilt lpf_clkgen and the five merged extractions, five runs
side by side on a machine shared with two other runs. The table below gives its figures.

.. list-table::
   :header-rows: 1

   * - Solver and reltol
     - CPU per ms
     - Time points
     - Difference, mV rms
   * - KLU, 1e-4
     - 10.53 min
     - 70213
     - reference
   * - KLU, 2e-4
     - 9.19 min
     - 55393
     - 0.0016
   * - KLU, 5e-4
     - 7.38 min
     - 39233
     - 0.0035
   * - KLU, 1e-3
     - 6.47 min
     - 29263
     - 0.0143
   * - Sparse, 5e-4
     - 9.94 min
     - 39153
     - 0.0034

None of these runs had a clock fault. Reltol 1e-3 now saves 12 % of the
CPU. The clock bench, which keeps the step control of the whole-filter
runs, was run at 1e-3 at the three corners in a copy of the project: at
ff_hot the chopper's break read 0.04 ns against at least 1 ns, a chopper
edge fell outside the gap and ctrl_slew read 5.7 ns, as the coarser time
points cut through the edges. The whole-filter runs therefore stay at
5e-4.

``make review-tolerance`` now sets chgtol in every run and also prints the
RMS difference of the output common mode from the reference, unfitted. It
was run with the circuits of commit cde6925, seven runs side by side with
no other run on the machine. The table below gives its figures. None of
the runs had a clock fault.

.. list-table::
   :header-rows: 1

   * - Solver, reltol and chgtol
     - CPU per ms
     - Time points
     - Difference, mV rms
     - Common mode, mV rms
   * - KLU, 1e-4, 1e-14 C
     - 9.87 min
     - 70213
     - reference
     - reference
   * - KLU, 2e-4, 1e-14 C
     - 8.60 min
     - 55393
     - 0.0016
     - 0.0030
   * - KLU, 5e-4, 1e-14 C
     - 7.09 min
     - 39233
     - 0.0035
     - 0.0053
   * - KLU, 1e-3, 1e-14 C
     - 5.89 min
     - 29263
     - 0.0143
     - 0.0376
   * - Sparse, 5e-4, 1e-14 C
     - 9.26 min
     - 39153
     - 0.0034
     - 0.0054
   * - KLU, 5e-4, 1e-13 C
     - 5.04 min
     - 22175
     - 0.0065
     - 0.0366
   * - KLU, 5e-4, 1e-12 C
     - 2.50 min
     - 9428
     - 0.0045
     - 0.8709

A chgtol of 1e-12 C leaves the differential samples as close as reltol
5e-4 does but moves the common mode by 0.87 mV, which the differential
figure alone had hidden. Neither raised chgtol was taken (failure note 34).
The whole-filter runs and the clock bench stay at KLU, reltol 5e-4 and the
default chgtol of 1e-14 C.

The rebuilt lpf_clkgen was first timed with ``make review-r5`` while its
decks still held lpf_int5's schematic: 0.2 ms of the full-scale sine at tt,
gear, reltol 5e-4 and KLU, one thread a run, against the same run with ideal
pulse sources placed at the generator's measured tt edge times (3 ns ramps,
a review netlist only). The previous generator was run once through the same
deck for comparison. The table below gives the results.

.. list-table::
   :header-rows: 1

   * - Clocks
     - MOS in the generator
     - CPU per ms
     - Time points
     - Newton iterations
     - Clock faults
   * - ideal pulse sources
     - 0
     - 67.2 s
     - 5808
     - 21194
     - 0
   * - rebuilt lpf_clkgen
     - 157
     - 256.1 s
     - 9275
     - 53310
     - 0
   * - previous lpf_clkgen
     - 211
     - 368.6 s
     - 10660
     - 69208
     - 4

The rebuilt generator costs 3.8 times the ideal-clock run, against 5.5 times
for the previous one, so the goal of 1.5 times is not met. It adds 60 % time
points, 1.6 times the Newton iterations a point and 45 % devices. The extra
points lie in the 5 ns to 50 ns after each clock edge, where each of its
edges is a smooth curve through several gates instead of a linear ramp.

After lpf_int5 was drawn, ``make review-r5`` was run again with its
extraction in both decks, beside the same pair of runs with its schematic
(``signoff sim --schematic``). The four runs shared the machine with four
other runs, so the times are higher than above and compare only with each
other. The table below gives them.

.. list-table::
   :header-rows: 1

   * - lpf_int5
     - Clocks
     - CPU per ms
     - Time points
     - Newton iterations
     - Clock faults
   * - schematic
     - ideal pulse sources
     - 87.0 s
     - 5828
     - 21415
     - 0
   * - schematic
     - lpf_clkgen
     - 280.4 s
     - 9226
     - 52516
     - 0
   * - extraction
     - ideal pulse sources
     - 111.6 s
     - 5972
     - 21690
     - 0
   * - extraction
     - lpf_clkgen
     - 350.2 s
     - 9254
     - 52433
     - 0

The extraction (115 MOS and 493 devices in all, against 63 schematic
instances) costs 1.25 times the schematic with lpf_clkgen, which CI carries,
so Magic's netlist is simulated as it stands and no merged extraction of the
project's own is used. These rates predate the larger cascode branch of
failure note 28, whose extraction holds more fingers, and were not measured
again for the netlist left in this revision. lpf_ctrl's d_cosim instance
adds no measurable time (row C1). In the continuous-integration run of
commit 70c314f the 3 ms full-scale run took 29.6 minutes of wall time on a
loaded machine, against about 23 minutes before (section 5).

After every integrator was drawn, ``make review-rate-extraction`` timed
0.2 ms of the full-scale sine at tt through the rate_clkgen deck with
Magic's five extractions and, beside it, with the five schematics
(``signoff sim --schematic``), one thread a run, with the previous
lpf_clkgen. A third run took the project's own netlists, in which
``lpf/extraction.py`` merges each extraction's parallel fingers and sums its
parallel capacitors, through signoff's ``extracted`` key. Other runs loaded
the machine, so the times compare only with each other. The table below
gives them.

.. list-table::
   :header-rows: 1

   * - lpf_int1 to lpf_int5
     - CPU per ms
     - Time points
     - Newton iterations
     - Clock faults
   * - schematics
     - 599.4 s
     - 9015
     - 51567
     - 0
   * - Magic's extractions
     - 1496.8 s
     - 9457
     - 51550
     - 0
   * - merged extractions
     - 616.0 s
     - 9410
     - 51219
     - 0

Magic's five netlists cost 2.5 times the schematics, above the plan's 1.2,
through more devices a Newton iteration rather than more iterations. Every
filter run therefore takes the merged netlists, at 1.03 times the
schematics.

At review, ``make review-r5`` on commit 6913454 (lpf_int5 extracted by
Magic, lpf_int1 to lpf_int4 as schematics) read 487 CPU seconds a
millisecond with lpf_clkgen against 172 with ideal pulse sources, 2.8
times, and the clock bench at tt in its continuous-integration run took
198,734 time points and 755,827 iterations over 320 periods, 620 points a
period. lpf_clkgen was then rebuilt (failure note 34). With the five merged
extractions, the previous generator was run in a copy of the deck beside
``make review-r5``, so that the three runs below shared the machine. The
table below gives them.

.. list-table::
   :header-rows: 1

   * - Clocks
     - CPU per ms
     - Time points
     - Newton iterations
     - Clock faults
   * - ideal pulse sources at the rebuilt generator's tt delays
     - 87.8 s
     - 6032
     - 20818
     - 0
   * - previous lpf_clkgen
     - 312.7 s
     - 9410
     - 51219
     - 0
   * - rebuilt lpf_clkgen
     - 326.5 s
     - 9166
     - 49896
     - 0

The rebuilt generator costs 3.7 times the ideal-clock run, through 1.5
times the time points, 2.4 times the Newton iterations and 1.4 times the
CPU of an iteration, against the goal of 1.5 times, which stays open as
clock_cost. With one other run on the machine, ``make review-r5`` alone
read 298.8 against 91.9 seconds, 3.25 times. The rebuild cut 2.6 % of the filter's
iterations. The clock bench at tt took 179,229 time points and 674,256
iterations, 560 points a period, and the rebuilt generator met every clock
row at the three corners and at the four crossings.

``make review-r5`` on commit cde6925, the same netlists, with no other run
on the machine, read 286.3 against
79.2 CPU seconds a millisecond, 3.6 times, with 9,166 and 6,032 time
points and 49,896 and 20,818 iterations, as above. On commit 045232a, with
the same netlists and no other run on the machine, it read 285 against
89.3 seconds, 3.2 times, with the same time points and iterations, so the
ratio moves by about a tenth between runs of one netlist. The generator's
cost at other solver settings is in failure note 34.

3. Crossings
============

``make crossings`` ran every block's shortest bench once at the crossings
of the ranges, with the drawn lpf_int5 extracted in the reset bench. The
reset bench was run again at the four crossings after lpf_int5 was redrawn
(failure note 26), and its column holds those figures. The table below
gives the figures that moved against the three sign-off corners. Every
other row of those benches was met, except release_cm (1.53 mV to 2.68 mV,
as at the sign-off corners).

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_swing, dB
     - loop_pm, deg
     - gap, ns
     - reset_cm, mV
     - noise, uVrms
   * - ss devices, 1.7 V, 0 C
     - 66.7
     - 70.6
     - 25.4 to 33.1
     - 3.30
     - 28.1
   * - ff devices, 1.7 V, 70 C
     - 56.3 (missed)
     - 70.8
     - 25.2 to 29.4
     - 3.38
     - 31.4
   * - ss devices, res and cap low
     - 66.1
     - 68.3
     - 19.9 to 26.1
     - 3.02
     - 29.8
   * - ff devices, res and cap high
     - 64.2
     - 72.1
     - 29.9 to 36.1
     - 3.87
     - 29.8

The gain_swing miss at ff and 1.7 V is listed as crossing_gain_swing, with
three level shifts tried in failure note 27. After the larger cascode
branch of failure note 28 the ota_dc bench alone read 56.8 dB there. The clock bench ran 320
periods at each crossing with no clock fault, and so did the reset bench.
The gap column and the other benches predate the rebuilt lpf_clkgen of
failure note 34, which the clock bench alone ran again at the four
crossings. It met every clock row there, with gaps of 14.2 ns to 24.5 ns,
early advances of 4.9 ns or more, breaks of 1.9 ns to 3.1 ns, ctrl_slew
1.07 ns at most and no clock fault.

4. Offset over mismatch
=======================

The offset bench ran at tt over the 30 fixed-seed mismatch samples of
``make offset-mc``, with the extracted lpf_int5, six at a time on 8 cores
beside two other runs. The table below gives
the signed offsets' statistics from ``review/offset_stats.py``. Every sample
had clock_faults 0. This run predates the larger cascode branch of failure
note 28 and lpf_ctrl.

.. list-table::
   :header-rows: 1

   * - Samples
     - Mean
     - Sigma
     - Worst magnitude
     - Limit
   * - 30
     - -0.016 mV
     - 0.284 mV
     - 0.735 mV
     - 2 mV

At review, ``make offset-mc`` on commit 6913454, with the larger cascode
branch and lpf_ctrl, read a mean of -0.043 mV, a sigma of 0.147 mV and a
worst magnitude of 0.466 mV. It was run again with the circuits of commit
dbecf78, the rebuilt lpf_clkgen and the five merged extractions, eight
samples at a time on 8 cores with no other run, in 21.9 minutes and 159.7
CPU minutes. The table below gives that run. Every sample had clock_faults
0.

.. list-table::
   :header-rows: 1

   * - Samples
     - Mean
     - Sigma
     - Worst magnitude
     - Limit
   * - 30
     - -0.145 mV
     - 0.189 mV
     - 0.506 mV
     - 2 mV

5. Continuous integration time
==============================

The whole continuous-integration run of commit 70c314f on a clean clone,
with an empty HOME, took 33.7 minutes on 8 cores and missed the 30-minute
aim. It ended SIGNOFF OPEN on ``signoff/lpf.toml`` (release_cm, listed)
and SIGNOFF PASS on ``signoff/lpf_int5.toml``, and its 192 tests passed.
The run before it, with the two configurations one after the other, took
36.4 minutes. The machine stays loaded for the whole sign-off, so the time
follows the total CPU rather than one run. The full-scale run alone took
29.6 minutes of it, with the larger extraction of failure note 28, the
three twotone runs about 19 minutes each and the six offset samples 8 to
10 minutes each. The planted faults then took 3.8 minutes. The
clean-clone run of commit 6913454 at review took 32.0 minutes and 198 CPU
minutes.

With the five drawn integrators, their merged extractions in every filter
run and the rebuilt lpf_clkgen, the clean-clone run of commit 10f3e20 took
27.3 minutes and 182.6 CPU minutes (user and system). The full-scale run
set its length: it started 1.1 minutes in, ran 24.0 minutes beside the
others, and the planted faults of ``signoff/lpf.toml`` took 2.2 minutes
after it. For the first 5 minutes the five integrators' configurations and
the tests competed with the filter's runs for the cores, so ``.ci/run`` now
starts every configuration but the filter's, and the tests, at nice 10.
The clean-clone run of commit dbecf78 with that change took 25.8 minutes
and 176.0 CPU minutes, against the 25 minutes of the plan. It ended SIGNOFF
OPEN on ``signoff/lpf.toml`` (release_cm, listed), SIGNOFF PASS on
``signoff/lpf_int1.toml`` to ``signoff/lpf_int5.toml``, and its 224 tests
passed. The table below gives its three longest runs, from the times of
their run folders' files.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - fullscale at tt
     - 23.1 minutes
   * - twotone at ss_cold, tt and ff_hot, side by side
     - 16.0 to 17.2 minutes each
   * - offset, the first four samples side by side
     - 8.7 to 9.5 minutes each

The length is now the full-scale run (0.6 minutes of build before it, 23.1
minutes, 2.1 minutes of planted faults after it), while the machine holds
about 6.8 busy cores on average, so a shorter full-scale run alone would
leave the total CPU near 22 minutes of 8 cores. By their run times, the
whole-filter runs take about three quarters of the CPU, and each costs 3.7
times its ideal-clock run (section 2), so the clock generator's cost
(clock_cost) is what keeps the run above 25 minutes. The clean-clone run
of commit 2a3bc08, whose changes since dbecf78 are documents and a plotting
script that CI does not run, took 26.3 minutes and 179.8 CPU minutes with
the same verdicts. The clean-clone run of commit 2552e6b took 25.2 minutes.

A continuous-integration run of the submitted work then failed, after 31
minutes, on ``signoff/lpf_int1.toml`` and ``signoff/lpf_int5.toml``, whose
lossy integrator benches ran past their 20-minute time-outs at nice 10
(failure note 36). ``.ci/run`` now runs the five drawn blocks' configurations
and the tests one after another in two queues beside the filter's, at the
same priority. The clean-clone run of commit f6a2c19 took 24.98 minutes and
164.4 CPU minutes (user and system). It ended SIGNOFF OPEN on
``signoff/lpf.toml`` (release_cm, listed), SIGNOFF PASS on
``signoff/lpf_int1.toml`` to ``signoff/lpf_int5.toml``, and its 225 tests
passed. The two queues ended 6.9 and 2.2 minutes into the sign-off, and the
tests took 35 seconds against 5.7 minutes at nice 10. The table below gives
its three longest runs, from the times of their run folders' files.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - fullscale at tt
     - 22.4 minutes
   * - twotone at ss_cold, tt and ff_hot, side by side
     - 15.5 to 16.2 minutes each
   * - offset, the first four samples side by side
     - 8.6 to 9.4 minutes each

The full-scale run still sets the length (0.5 minutes of packages and build
before it, 22.4 minutes, 1.8 minutes of planted faults after it), and the
run met the 25 minutes by 1.5 seconds, a margin far smaller than the
spread between the runs above.

The clean-clone run of commit fa0d6ac, which adds the offset bench's
half-clock residue and its tests, took 23.9 minutes and 163.4 CPU minutes
with the same verdicts and 235 tests passed. Its full-scale run took 21.1
minutes, its twotone runs 15.6 to 17.0 minutes and its first four offset
samples 8.3 to 8.5 minutes, and the two queues ended 7.0 and 2.0 minutes
into the sign-off. The clean-clone run of commit afe9efa, whose change
names each log of ``.ci/run`` in one place, took 24.8 minutes and 165.4 CPU
minutes with the same verdicts, its full-scale run 21.9 minutes. With the
three queued runs at or under 25 minutes, by 1.5 seconds to 1.1 minutes,
ci_time has left ``signoff/pending``. The length still rests on the full-scale run,
whose cost is the open clock_cost goal, so the next modes' runs will need
that goal or more cores.

The clean-clone run of commit ac1c4af, which changes only the tolerance
review and the documents, took 24.9 minutes of wall time with the same
verdicts and 235 tests passed. Its CPU minutes were not measured. Its
full-scale run took 22.3 minutes, its twotone runs 16.3 to 16.9 minutes and
its first four offset samples 9.0 to 10.2 minutes.

The loop bench then moved to KLU, with its crossings of unity gain found
by vector operations instead of a loop over every frequency, and the
model's four noise records and the two chopoff runs now go side by side.
Each bench printed the same figures as in the run of ac1c4af (the loop
bench at all three corners, the model and chopoff at tt), except that the
replica share loop at tt, which no row reads, moved in its fifth digit.
On a machine with little else running, ``make bench BENCH=loop`` took 24
seconds at tt, where the old deck took 46 seconds alone in ngspice, and
``make model`` took 29 seconds, where one noise record alone takes about
10.5 seconds. The drawn blocks were then run on one core each, with the
queues taking the next item as one ended. That clean-clone run, on the tree of commit b9ecf4f, took 31.8
minutes and 202.4 CPU minutes (user and system). Every run was slower in
it (fullscale 29.9 minutes, twotone 22.6 to 23.4, the first four offset
samples 13.1 to 14.1), and lpf_int1's DRC alone took 292 seconds on its
one core, so the queues went back as they were. The clean-clone run of
commit 110e4f1 took 26.2 minutes and 174.6 CPU minutes with the same
verdicts as before and 235 tests passed, and clock_faults read 0 in all
14 whole-filter post logs. Its planted faults took 58 seconds against
118 on ac1c4af, but its full-scale run took 24.4 minutes, its twotone
runs 17.8 to 19.0 and its first four offset samples 9.4 to 10.2, with the
same netlists and decks as ac1c4af. The spread between runs is larger
than the margin, so ci_time is back in ``signoff/pending``.

6. Input common mode and clock duty
===================================

The port table's input common mode of 0.6 V to 1.2 V and clock duty of
45 % to 55 % stood on no run, since every bench drives 0.9 V and 50 %.
``make review-range`` runs the twotone bench, 1 kHz and 8 kHz at 0.05 V a
side each, with the five merged extractions, once at ss_cold with a common
mode of 1.2 V and 45 % duty and once at ff_hot with 0.6 V and 55 %. The
table below gives its figures, run on commit 4a50f2c, read against the
limits of the twotone bench's rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold, 1.2 V, 45 %
     - ff_hot, 0.6 V, 55 %
   * - gain at 1 kHz, dB
     - -0.5 to 0.5
     - -0.0117
     - -0.0058
   * - attenuation at 8 kHz, dB
     - 35 or more
     - 41.113
     - 41.114
   * - model against transistors at 1 kHz, dB
     - 0.2 or less
     - 0.0393
     - 0.0482
   * - ready, periods after release
     - 239 to 241
     - 239.45
     - 239.55
   * - clock faults
     - 0
     - 0
     - 0

Both runs met every limit. The inputs swing 0.1 V about the common mode in
these runs, so the input switches stay between 0.5 V and 1.3 V, inside the
0.4 V to 1.3 V window of the switch_resistance row. A full-scale input
swings 0.35 V a side, and with a 1.2 V common mode would put 1.55 V on the
input switches, outside that window. The port table therefore narrows the
common mode at full scale to 0.75 V to 0.95 V and keeps 0.6 V to 1.2 V for
inputs of up to 0.1 V peak a side. No full-scale run at the ends of that
narrower range was made.


7. Whole-filter records read by eye
===================================

The records of every whole-filter run of the clean-clone run of commit
f6a2c19 were plotted and read: fullscale at tt, twotone at the three
corners, the six offset samples, reset at the three corners and both
chopoff runs. The plots showed the differential output over the whole run,
the output common mode, the last three periods point by point, and the
control lines that each bench records over the first 0.3 ms. For the reset
bench they showed each integrator's differential output and its common mode
against vcmo. The list below gives what was read.

#. The output common mode starts near 1.7 V in reset and settles to half
   the supply within about 0.1 ms. After that the full-scale run holds it
   at 0.901 V to 0.904 V at the sampling instants and at 0.886 V to
   0.924 V between the edges.
#. reset falls once, on the release edge. cha is high and chb low in reset
   and with chop_off high, and they alternate every period otherwise.
   ready rises once, 1.94 ms into the full-scale run, and holds.
#. The full-scale output's samples peak at 0.716 V in the first cycle and
   0.699 V in the last, the start-up ringing that the THD fit takes out.
   In each period the output steps after the rising clk edge and makes an
   excursion after the falling one, as section 5 of the datasheet gives
   them, and holds flat between them.
#. In the reset runs every integrator's common mode is within about 10 mV
   of vcmo from about 80 us into reset, apart from the spikes at the clock
   edges, and each differential output is held within 2.6 mV of zero from
   100 us on at all three corners. After release the common modes move by
   the 1.6 mV to 2.2 mV that the open release_cm row reads.
#. The offset samples show a tone at half the clock, a square whose sign
   alternates from one period to the next, of 0.48 mV to 2.21 mV
   amplitude, on top of the mean that the offset row judges. It had not
   been reported. ``benches/offset_post.py`` now prints it as residue_mv,
   and the datasheet gives it in section 5. No limit of the specification
   or of the plan covers it.
#. In both chopoff runs cha stays high and chb low from the first period
   after chop_off rises, and the output moves to its un-chopped offset as
   a step response, with no excursion beyond the 2 mV edges that every
   period shows in these runs.

The layouts' GDS, the clock bench's record and the planted faults' records
were not read this way.

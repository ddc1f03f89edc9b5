=============================
Design review of imari-lowpass
=============================

1. Findings and their coverage
==============================

The plan was reviewed before any design work, and a second reading of the
plan and the specification added two cases (C1 and C2). The table below gives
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
       slowest pole reads -60.000 dBc. fullscale prints ``thd_floor_db``.
       The 90 degree run is ``make review-r1``; it was not completed in this
       revision, because a full-scale run exceeds its time limit (failure
       note 17) and the machine was kept for continuous integration.
   * - R2
     - Unchopped PMOS loads give 2.7 mV of output offset, sigma.
     - major
     - A third chopper between each load and its cascode.
     - ``make review-r2`` (2 mV in series with one int1 load gate, no other
       mismatch), run once at tt: the output mean moved 0.035 mV (limit
       0.1 mV). That run used the netlist before the rst_n low-pass and may
       hold the spurious resets of failure note 18. Offset row over 6
       mismatch samples in ``signoff run``: 0.004 mV to 0.29 mV, met.
   * - R3
     - Outputs shorted in reset with the CMFB clamped leave the common mode
       undefined.
     - major
     - Summing nodes to vcmi in reset, CMFB still clocked. Outputs tied to
       vcmo pulled the reference (see the failure notes), so the outputs are
       shorted to each other and the running CMFB holds their common mode.
     - reset bench in ``signoff run``, rows reset_cm and release_cm at every
       corner: 15.1, 22.3 and 29.0 mV in reset and 16.1, 3.1 and 29.3 mV
       after release at tt, ss_cold and ff_hot, missed and listed. The CMFB
       carries the OTA's sink offset to the outputs (failure notes 10, 14).
   * - R4
     - At ss_cold the stack has no headroom for 0.25 V per device.
     - major
     - 0.2 V per device, 20 mV per chopper, lvt pair and switches.
     - ota_dc bench in ``signoff run`` at every corner, rows gain_swing
       (60 dB at 0.37 V per side) and saturation: 66.0, 67.1 and 63.6 dB,
       margins 134, 135 and 125 mV at tt, ss_cold and ff_hot, met. The
       full-scale run at ss_cold (second half of ``make review-r4``) was
       not run.
   * - R5
     - The CPU budget left out fault reruns and rested on reltol 1e-3.
     - major
     - Faults on short benches, rate measured before the benches were
       finished.
     - ``make review-r5`` and the runs recorded in section 2. The
       full-scale transient still exceeds its run limit (failure note 17).
   * - R6
     - Each OTA also charges the downstream sampling capacitors.
     - minor
     - Settling budgeted at 45 % duty with the downstream capacitors.
     - ``make review-r6`` (I2 per period at ss_cold, 45 % duty, against
       phases ten times longer) ran once, but its slow run holds a spurious
       reset (failure note 18), so its 225 mV difference says nothing about
       settling yet. settling row (loop.tau_us at most 0.35 us) in
       ``signoff run``: 0.267, 0.320 and 0.211 us, met.
   * - R7
     - The hold network can leave 18 degrees of phase margin.
     - minor
     - The loop bench measures transfer and hold networks.
     - loop bench in ``signoff run`` at every corner, worst of both networks:
       69.9, 72.6 and 68.4 degrees (common mode 76.8, 75.9 and 77.5) at tt,
       ss_cold and ff_hot, met.
   * - R8
     - The termination correction contradicted the capacitor table.
     - minor
     - Terminations are fully delayed branches at g/(2 pi fc T).
     - The model bench is not built yet. The unit test of the committed
       arrays holds their response at 1 kHz within 0.1 dB of the unquantized
       ladder.
   * - R9
     - The noise budget was taken at nominal MIM density.
     - minor
     - Budget at ff_hot with the corner's measured unit capacitance.
     - noise bench in ``signoff run`` prints the kT/C and OTA shares, unit
       test of one branch's kT/C. At ff_hot the estimate is 25.3 uVrms of
       kT/C, 21.5 uVrms of OTA noise and 33.4 uVrms in all.
   * - R10
     - The offset mean from release includes the ladder's step response.
     - minor
     - Mean over the last 32 chopper periods only.
     - Unit test: the ladder's step response reads its final value within
       1 %.
   * - C1
     - The offset row has only a maximum, so a large negative offset passes.
     - major
     - The offset bench prints the magnitude of each sample's mean, before
       the worst is picked.
     - Unit tests: a negative offset reads as its magnitude, and the worst
       of [-5, 1] and [1, -5] is 5.
   * - C2
     - The production test mode is never run on transistors.
     - major
     - A whole-filter bench with a known 5 mV offset at int1's OTA input,
       chop_off asserted once in chopper state A and once in state B.
     - chopoff bench in ``signoff run`` at tt, rows chop_test and
       chop_test_state: asserted in state A the output reads 14.185 mV
       against 14.185 mV expected, asserted in state B it reads -60.7 mV.
       Both rows missed and listed.

2. Simulation rate
==================

The rate of the whole filter was measured on 0.5 ms of the full-scale sine
at tt, before the benches were finished, with the make target
``make review-r5`` and three further tolerances run the same way. Each run
had one core, with other runs sharing the machine. The table below gives the
CPU time per simulated millisecond and the RMS difference of the ladder's
samples from the run at reltol 1e-4, after a gain and delay fit. These runs
used the netlist before the switches near vcmi became single devices.

.. list-table::
   :header-rows: 1

   * - Options
     - CPU per ms
     - Difference, mV rms
   * - reltol 1e-3
     - 5.2 min
     - 0.89
   * - reltol 5e-4
     - 6.4 min
     - 0.048
   * - reltol 3e-4
     - 9.0 min
     - 0.046
   * - reltol 3e-4, trtol 20
     - 4.9 min
     - 0.47
   * - reltol 1e-4
     - 20.8 min
     - reference
   * - reltol 1e-4, trtol 20
     - 10.6 min
     - 0.037

The whole-filter benches run at reltol 5e-4, inside the plan's 8 minutes a
millisecond. With ideal pulse sources in place of lpf_clkgen the same run
takes 1.8 minutes a millisecond at 3e-4, so the clock generator's edges set
the rate. The whole continuous-integration run of this revision took about
13 minutes on 8 cores, 634 s of it in the spec check. It holds no full-scale
run, which stays a make target until it fits its run limit (failure note 17).

The rebuilt lpf_clkgen was timed with ``make review-r5``: 0.2 ms of the
full-scale sine at tt, gear, reltol 5e-4 and KLU, one thread a run, against
the same run with ideal pulse sources placed at the generator's measured tt
edge times (3 ns ramps, a review netlist only). The previous generator was
run once through the same deck for comparison. The table below gives the
results.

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

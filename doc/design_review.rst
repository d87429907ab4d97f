===================
SOPLA Design Review
===================

1. Findings on the plan
=======================

The plan was reviewed by reading, before design work, against the
specification and its locked limits. The table keeps each finding with the fix
taken into the design and the test or run that covers it. Results are from
``signoff run signoff/sopla.toml`` on the schematic over tt, ss_cold, ss_hot and
ff_cold, and from ``make test``, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R1
     - high
     - An uncascoded reference detector's drain swings with the vcal steps
       while the RF detector's is held, so K2 reads low and the gain high.
     - Both detectors sit under cascodes whose gates come from the replica
       stack.
     - detk2 bench (sopla_det alone, K2 from a 4 GHz tone of about 30 mV on
       the RF detector against K2 from the 30 mV steps): 0.05 to 0.28 dB
       against 0.1 dB, open after three attempts (SOPLA Design Failures,
       section 7). det_err itself is 0.36 dB at worst.
   * - R2
     - high
     - The constant-gm bias raises ID1 where mobility and the resistors are
       low, and the load drop can starve M1 and M2 of headroom.
     - The load drop is 0.2 V at tt (RL of 32 ohm), far under the 0.55 V
       budget. VDS - VDSAT of M1 and M2 is printed at every corner and held
       to 50 mV by the project's own rows.
     - trim bench: M1 at least 397 mV, M2 at least 781 mV (ss_hot). The
       crossing ff, 85 C, 1.71 V is not run yet and is listed.
   * - R3
     - high
     - A resistive start-up tracks a slow supply ramp, and branches that end
       at zero never settle.
     - The start-up injector is turned off by a mirror leg once the loop
       runs. The bench counts from the end of the ramp and judges the M1 and
       M3 currents only.
     - startup bench, 1 us and 100 us ramps: 0.47 us at worst (ss_cold).
   * - R4
     - high
     - The trim bench on the extracted core could cost 15 CPU-minutes a
       corner.
     - The source is off while codes are written at 200 MHz, the source-off
       level is read once a frequency, 20 points a period.
     - trim bench at tt on the schematic: 87 CPU-seconds against 180. The
       extracted core is not drawn yet.
   * - R5
     - high
     - The plan's minutes added to about 121 CPU-minutes for CI.
     - Budgets a bench, faults aimed at short benches.
     - Whole sign-off run: 13.4 CPU-minutes on the schematic. The whole of
       .ci/run held to two CPUs (taskset -c 0,1) took 6.4 minutes of wall
       time and 11.1 CPU-minutes.
   * - R6
     - medium
     - Cc against M3's input divides the signal and the buffer costs more
       than its budget, and its input loads node d.
     - M3 widened to 120 um at about 4 mA (SOPLA Design Failures, section 1).
       The search counts 300 fF at node d.
     - buf bench: -2.2 dB at tt, -3.4 dB at ss_cold, input 159 to 166 fF,
       M3 headroom at least 483 mV (ss_cold).
   * - R7
     - medium
     - The buffer rectifies the tone, and the detector gate's dip decays
       slowly, so an early reading is low.
     - Rb (Cdet + Cg) is about 2 ns. A reading counts only where a run has
       shown it settled, with two windows that agree, and the waits are the
       datasheet's (R13, R18).
     - det bench with windows at 100 and 200 ns (det_err_100ns_db beside
       det_err_db), trim bench with a window at half of each wait. The trim
       bench waits 160 ns after det_en first rises (SOPLA Design Failures,
       section 4).
   * - R8
     - medium
     - The kit's MIM corners and the bias move Req beyond the +-10% that a
       search sees.
     - The search spans the MIM corners times +-10% and takes device data
       from all four corners, with its own bound at -7 dB.
     - s11 bench prints the search's prediction (-7.53 dB) beside
       s11_tol_db: -6.92 dB at ss_hot, -6.97 dB at ss_cold, -7.73 dB at tt
       and -8.17 dB at ff_cold.
   * - R9
     - medium
     - Test mode not taken, a negative dV, no code in the guard, and tied
       codes each give a wrong code.
     - The procedure checks test mode, K2 and every dV, flags a code outside
       the guard, and breaks ties nearest code 4, then lower.
     - tests/test_procedure.py: test_test_mode_not_taken,
       test_drop_below_floor_names_code_and_frequency,
       test_no_code_in_guard_returns_least_spread_flagged,
       test_ties_go_nearest_reset_code_then_lower. All pass.
   * - R10
     - low
     - g was not a port, so the extremes of Cdc could not be built on the
       extracted core.
     - g is a port of sopla_lna and sopla_core, and the Cdc extreme sits
       between gi and g.
     - s11 bench: all 96 extreme runs move Cdc (s11_cdc_runs).
   * - R11
     - low
     - A noisy load at circuit temperature reads the noise figure high.
     - The noise bench's load and source resistors are noiseless, and the
       source's noise is added at 290 K by arithmetic.
     - tests/test_rf.py: test_noiseless_source_gives_the_pad_loss, a matched
       3 dB pad gives 3.01 dB. ngspice's instance temp was found to run at
       317 K (SOPLA Design Failures, section 8). The poly resistors make
       noise in .noise: at tt, 4 GHz and code 4 the four RL strips give 6.7%
       of the output noise power and Rg 1.1%, against 18% from M1's channel
       (a noise run of the noise bench's deck with per-device output).
   * - R12
     - low
     - A circuit slip carried into the model moves both sides of model_s21.
     - Fault 1 is caught by an own row on the model's S21 against 8 dB.
     - Not built: the model and fault 1 are listed in signoff/pending.

2. Cases from a second review
=============================

A second reading of the plan raised three cases. Each was run on the
schematic, and each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Run and result
   * - C1
     - A bias that never starts passes the start-up row, because settling was
       judged against the final currents, which are leakage.
     - The startup bench judges the M1 and M3 currents after each ramp
       against those of the operating point that the gain rows use, and
       prints 1000 us when a current is still outside 5% at the end.
     - With the start-up injector taken out, the operating point still finds
       the live state (3.5 mA in M1 at ss_cold) while both ramps end dead,
       and the bench prints 1000 us at ss_cold and tt. With the injector,
       0.47 us at worst.
   * - C2
     - The serial word had no bit order, and the load edge could be read two
       ways.
     - One frame for the RTL, the procedure and the testbench: det_en first,
       then trim MSB first, sampled on rising sclk with sle low, and a fifth
       rising edge with sle high loads without shifting. A load copies only
       after four data edges.
     - logic bench: 0 failures, 0 unknown outputs, early sle leaves the
       outputs alone. The trim and power benches write every code through
       the co-simulated register and read it back through the kit buffers.
   * - C3
     - Nothing checked the buffer's 50 ohm output resistance.
     - The stab bench prints 1 / Re(Yout) from S22 at 4 GHz, and own rows
       hold it to 50 ohm within 20%.
     - 47.7 ohm at tt, 35.0 to 57.6 ohm over the corners. ff_cold misses the
       40 ohm floor and is listed (SOPLA Design Failures, section 6).

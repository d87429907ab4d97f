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
     - detk2 bench (sopla_det alone on its schematic with the 8/0.5 um
       detectors, K2 from a 4 GHz tone of about 30 mV on the RF detector
       against K2 from the 30 mV steps, ``signoff sim signoff/sopla.toml
       detk2`` at each corner): 0.12 (tt), 0.18 (ss_cold), 0.19 (ss_hot) and
       0.09 dB (ff_cold) against 0.1 dB, open after three attempts on the
       cascodes and the drain bypass and three on the detectors' width (SOPLA
       Design Failures, sections 7 and 23). det_err itself is 0.13 dB at tt and
       0.02 to 0.18 dB over its five mismatch samples there (det bench on the
       extracted core, ``signoff sim signoff/sopla.toml det --corner tt``), and
       0.55 dB at worst (ff_cold, the same bench without mismatch).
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
       time and 11.1 CPU-minutes. With the extracted core, the model and the
       flow it took 99.4 CPU-minutes, and 58.4 CPU-minutes on 8 cores once
       the search computed only the trim codes that it keeps (SOPLA Design
       Failures, section 22).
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
       bench waits 260 ns after det_en first rises (SOPLA Design Failures,
       sections 4 and 13).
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
     - model bench at every corner, extracted core, in the sign-off run of
       CI: the model's S21 at 4 GHz and code 4 is 14.83 (tt), 12.20
       (ss_cold), 12.94 (ss_hot) and 17.67 dB (ff_cold), within 0.09 to
       0.11 dB of the separate transistor run of sopla_ana with the fixture.
       With fault 1 (the replica of M1 drawn 50 um wide) patched into a
       copy of the design, the model bench (``signoff sim
       signoff/sopla.toml model``) gives 2.16 dB at tt and -3.15 dB at
       ss_cold, and the sign-off's fault run catches it on the row
       model_gain.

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

3. Review of the first transistor cut
=====================================

The first transistor cut was reviewed against its own sign-off runs. Each
finding is kept below with its fix and the run that covers it. Unless a row
says otherwise, results are from ``signoff sim signoff/sopla.toml BENCH
--corner C`` on the extracted core (with the bias, detector and driver
schematics) at tt, ss_cold, ss_hot and ff_cold, after the last search.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R13
     - high
     - Each code was read 11 to 15 ns after a 16 ns tone started, so the
       procedure's gain at 4 GHz lay 0.53 to 1.64 dB below the AC S21.
     - The tone stays on while the codes are written. The first code is
       read 200 ns after the tone starts and each later code 100 ns after its
       frame, the source-off level 260 ns after det_en rises, and Rbb was
       cut to 5 kohm (SOPLA Design Failures, section 13).
     - trim bench on the extracted core: det_err_db 0.20 (tt), 0.15
       (ss_cold), 0.05 (ss_hot) and 0.61 dB (ff_cold) against 1.5 dB
       (project row trim_det_err). settle_db, the worst change from a window
       at half of each wait to the final one and of the source-off level
       over a second wait, is 0.04, 0.05, 0.07 and 0.03 dB against 0.1 dB.
   * - R14
     - high
     - Codes 0 to 7 moved S21 by 0.3 to 0.4 dB, and the procedure picked code
       6 or 7 at three corners.
     - 88 fF units on 24 um switches. The search picks the load with the
       tester's code in every scenario and holds the pick 0.5 dB inside the
       code range at nominal passives, with the buffer, the bank and the
       chip's supply in its model (SOPLA Design Failures, sections 12, 15
       and 17).
     - trim bench on the extracted core: codes 3, 2, 2 and 5 at tt,
       ss_cold, ss_hot and ff_cold, with the end codes 0.89, 0.57, 0.52 and
       1.22 dB below the pick. Leverage at 3.3 and 4.6 GHz (code 7 less
       code 0): +1.16 and -4.65 dB (tt), +0.24 and -6.17 (ss_cold), -0.10
       and -6.33 (ss_hot), +2.17 and -2.47 dB (ff_cold). Code 4 alone: see
       R21.
   * - R15
     - high
     - S11 with the passive extremes was -6.92 dB at ss_hot on the schematic,
       and the search had predicted -7.53 dB.
     - M1 characterised at the bias block's current, the stack taken over
       the band, the plate load of Cdc held both ways, crossings ss_low and
       ff_high in the search (SOPLA Design Failures, section 11).
     - s11 bench on the schematic: -7.86 (tt), -7.20 (ss_cold), -7.12
       (ss_hot) and -7.93 dB (ff_cold), and -6.84 dB at the crossing of ff
       transistors with high passives, which is listed, beside the search's
       -6.98 dB at code 4. The search now holds S11 on the schematic view as
       well as on the drawn one (SOPLA Design Failures, section 17). On the
       extracted core: -8.22, -6.41, -6.57 and -6.75 dB against the
       specification's -6 dB.
   * - R16
     - medium
     - Ld and CL were never moved in the s11 bench.
     - Ld and CL at +-10% on the worst input case.
     - s11 bench: s11_load_runs = 4 at every corner, folded into s11_tol_db.
   * - R17
     - low
     - ``python3 -m sopla.procedure FILE`` needed every constant on its
       command line.
     - Each constant comes from its option, else from the file, else from
       sopla/design.py.
     - tests/test_procedure.py, the command-line cases. All pass.
   * - R23
     - high
     - ngspice shorts a node named gnd to node 0, so no bench could put a
       ground bond in the chip's return.
     - The chip's ground is vss in every block, and the fixture has a ground
       return of 0.5 nH and 0.1 ohm, shorted unless a bench asks for it.
     - stab bench with the return: K is -1.37 at tt and -1.21 to -1.72 over
       the corners, open after three attempts (SOPLA Design Failures,
       section 14). s11_return_db is -3.39 dB at tt, and the trimmed S21
       floor falls from 13.28 to 8.41 dB (s21_min_return_db).

4. Review of the plan for the drawn core
========================================

The plan for the drawn core was reviewed by reading. Each finding is kept
below with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R18
     - high
     - The trim bench and the transients were to use two waits that
       disagree.
     - One set of waits, measured on the extracted core, used by the
       datasheet, the trim bench (200 ns after the tone, 100 ns after each
       code) and the det bench (windows at 100 and 200 ns).
     - trim bench: settle_db at most 0.07 dB (ss_hot). At 100 ns after the
       tone the first code still moved by 0.15 dB at ss_hot and 0.14 dB at
       ss_cold, which set the tone wait.
   * - R19
     - high
     - The trim bench on the extracted core could cost 5 to 24 CPU-minutes a
       corner.
     - Every bench's CPU time is measured on the extracted core at ss_hot
       and written in the README.
     - The trim bench took about 8.3 CPU-minutes a corner, because the
       register's co-simulation held the step near 9.5 ps. With the
       register's outputs recorded once and eight fixed steps a period of a
       pre-warped tone it takes 2.6 CPU-minutes (SOPLA Design Failures,
       section 18).
   * - R20
     - high
     - Seven 20 fF units gave a usable swing of about 120 fF, a third of what
       Ld at +-10% needs.
     - 88 fF units, eight RL strips, and CL down to 5 fF. The plan's 25 to
       45 fF unit assumed 0.8 pF at node d.
     - Leverage as in R14. The crossing runs with Ld at -10% and +10% are in
       SOPLA Crossing Runs.
   * - R21
     - high
     - Code 4 could fall under the core row's 8 dB once extracted.
     - core.s21_min_db is tracked from the first extraction.
     - core bench (``signoff run signoff/sopla_core.toml``): 12.72 (tt),
       9.08 (ss_cold), 9.95 (ss_hot) and 15.48 dB (ff_cold). The first
       extraction gave 7.67 dB at ss_cold (SOPLA Design Failures, section
       15).
   * - R22
     - medium
     - Fault 1 could not be caught by a model bench that printed no S21.
     - The model bench prints the model's S21 at code 4 and compares the
       model with a separate transistor run.
     - As R12.

5. Review of the first release
==============================

The release with the whole specification built and the core drawn and
extracted with capacitance only was read as netlists, layout, decks, logs and
documents, and runs were made on a clean clone, on single benches and on
copies of the configurations with the core extracted with resistance. The
fourth stage takes R24, R29, R32, R33 and R35; the fifth stage (the ground
plan with a bond on every pin, and the buffer's termination) takes R25, R26
and R27; the sixth (margins, the model over the band, the product datasheet)
takes R28, R30 and R31; the seventh (ESD and the drawn bias) takes R34.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R24
     - high
     - With the core extracted with resistance, the core's S21 at code 4
       fell from 12.72 to 1.66 dB at tt: M3's source returned through three
       via1 cuts at 1.28 mA a cut and 18 ohm of 1 um straps, M4's supply
       through 10 ohm, M1's gate network was 34 ohm, and the d bus carried
       5.9 mA in 1.6 um of metal 2.
     - The core is redrawn with every strap and via array checked against
       its DC current in the layout script, M1's gates contacted at both
       ends and fed at the middle of the top line, the stage's and the
       buffer's grounds and supplies on their own straps and labels, and
       the core's own configuration extracts with resistance. The whole
       sign-off on the resistance extraction runs outside CI (``make rc``).
       Fault 5 draws the buffer's ground strap 0.4 um wide with one via2.
     - core bench on the resistance extraction (``signoff run
       signoff/sopla_core.toml``): 8.78 dB at tt, 5.21 dB at ss_cold,
       6.21 dB at ss_hot and 12.40 dB at ff_cold, against 1.66 dB at tt on
       the first drawing; open at the slow corners (SOPLA Design Failures,
       sections 25, 26 and 28). Fault 5 is caught by the project's row
       core_s21_typ. The whole sign-off on the resistance extraction
       (``make rc``, SOPLA Resistance-Extraction Runs) meets S21
       after trim (8.66 dB at worst) and S11 with the passive extremes
       (-6.23 dB at worst), and misses NF at tt, ss_cold and ss_hot (8.29 dB
       at worst, SOPLA Design Failures, section 30) beside the rows open on
       both extractions; its faults are all caught.
   * - R25
     - high
     - Ls ends on node 0 while every on-chip ground shares one vss; with the
       fixture's 0.5 nH return K is -1.37 at 0.89 GHz at tt.
     - A ground plan of three references with a bond on every pin, then
       Ld on the board and the load's own ground vssl (section 7).
     - Every bench in the fixture's package (CI on commit 6cdac08): K of
       2.3 at worst on the schematic and 2.75 on the resistance
       extraction, with the ground bonds at 0.5 nH; below 1 at every corner
       on the capacitance-only extraction, which joins the buffer's
       substrate capacitance onto vssa (SOPLA Design Failures, section 37);
       open in CI.
   * - R26
     - medium
     - The output resistance spans 36.2 to 61.1 ohm over the corners.
     - An AC termination of poly strips and 10 pF, a pfet source held by
       an RC from rfout (section 7).
     - stab bench (CI on commit 6cdac08): 35.34 to 51.41 ohm on the
       capacitance-only extraction; rout_high met, rout_low open at
       ff_cold (SOPLA Design Failures, section 35).
   * - R27
     - medium
     - NF at ss_hot reaches 5.58 dB at code 7, with the buffer's back end
       adding 0.89 of F-1.
     - More current in M3 once R26 frees it; NF printed at the procedure's
       code.
     - M3 at 4.6 mA at tt; noise bench (CI on commit 6cdac08): 6.66 dB at
       ss_hot on the capacitance-only extraction, 5.58 dB on the schematic;
       open (SOPLA Design Failures, section 36). NF at the procedure's code
       is the sixth stage's.
   * - R28
     - medium
     - M1 runs 3.75 mA at ss_cold against about 6 mA designed (3.42 mA in
       the present characterisation), and ss_cold is the worst corner for
       the gain at code 4.
     - A bias that holds M1's current density over the corners.
     - Sixth stage. It binds the core's row on the resistance extraction at
       ss_cold (SOPLA Design Failures, section 28).
   * - R29
     - medium
     - The model bench held each compression level 3 ns and read windows
       1 ns apart, so the cubic term came out about 10% low.
     - Each level is held 40 ns, read at half the hold and at its end.
     - model bench at tt: compression at 40 mV -0.8135 dB (-0.7374 dB with
       the short hold), IIP3 -13.85 dBm (-13.42); at ss_hot -12.68 dBm
       (-12.33), on the previous drawing (``signoff sim signoff/sopla.toml
       model``). The window check has its own tests.
   * - R30
     - medium
     - The model is compared with the transistors at 4 GHz only.
     - The band's worst S21 and S11 errors at codes 0, 4 and 7.
     - Sixth stage.
   * - R31
     - medium
     - The datasheet lacks ratings, the application circuit, serial
       timing, current in each mode, S22, S12 and P1dB.
     - A product datasheet generated from one sign-off run.
     - Sixth stage.
   * - R32
     - low
     - ``doc/characteristics.py`` dropped NaN values and unknown corners in
       silence.
     - Each row needs its corners (four, or tt alone for power); a NaN, an
       infinite value or an unknown corner stops the script.
     - pytest, 15 cases on a made-up report; the previous script fails 10.
   * - R33
     - low
     - ``make trim`` rebuilt the search before the trim.
     - ``make trim`` needs only the register's co-simulation and the drawn
       core, on the committed values.
     - ``make trim`` on a fresh clone: 179 s of wall time and 179 CPU-s, no
       search, code 3.
   * - R34
     - low
     - The RF pins have no ESD protection.
     - Diodes and a clamp inside the input search.
     - Seventh stage.
   * - R35
     - low
     - The trim units ran t0 t1 t1 t2 t2 t2 t2 with dummies unlike the units;
       fault and review texts did not match their runs; the flow's routing
       DRC count was a grep count.
     - Units in the order t2 t1 t2 t0 t2 t1 t2 from one unit cell, the
       dummies from the same capacitor cell with its tab; texts brought to
       their runs; the flow's count checked against the router's metric,
       a missing or disagreeing figure failing the bench.
     - LVS of sopla_core; fault 3 leaves the last unit out and is caught;
       the flow bench, 0 violations, with tests on a stand-in flow.
   * - R41
     - low
     - The datasheet gave the model's IIP3 among circuit rows and named no
       extraction for gain rows.
     - Datasheet, sections 6 and 8.
     - Two-tone transient of the capacitance-only extraction, outside the
       benches: about 1.5 dB below the model at every corner.

6. Review of the plan for the fourth stage
==========================================

The plan's changes for the fourth stage were reviewed by reading, against the
specification, the netlists and the sign-off's manual. The fifth stage takes
R36, R37 and R39.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R36
     - high
     - A ground shared by CT, the pad and the stage keeps the first
       release's return path.
     - Three references, CT's on a pin of its own.
     - vssi carries CT and the input pad alone on two bonds, which the
       search holds with their spread; S11 with the extremes -5.77 dB at
       ss_cold on the capacitance-only extraction (CI on commit 6cdac08),
       open; the bond sweep holds S11 up to 0.25 nH on vssi (``make
       bonds``).
   * - R37
     - high
     - A poly resistor in parallel with the pfet diode draws 8 mA or more.
     - The termination takes no DC, through a MIM of 8 pF or more.
     - 10 pF and ten strips of 10.4 um; the pfet source's gate is held by
       an RC from rfout, so M4 takes 20/300 of M3's current (buf bench: 0.31
       mA and 1.29 V of Vsg at tt); power 19.47 mW at tt (CI on commit
       6cdac08).
   * - R38
     - high
     - On a resistance extraction, ``sopla/wires.py`` matched whole net
       names and counted about a quarter of each load, and the search's
       network held no wiring resistance.
     - Pieces are mapped to their nets; the wires file carries the gate,
       source, ground and supply paths, which the network model and the
       buffer's characterisation take; ``make agreement`` compares the
       model with the core at codes 0 and 7.
     - pytest on a piece-named netlist (the capacitance-only and resistance
       extractions agree to 0.01 fF); paths on the redrawn core: gate
       20.2, source 1.25, ground 1.71 and supply 3.44 ohm. ``make
       agreement`` (nominal passives, codes 0 and 7 at 3.3, 4.0 and 4.6 GHz,
       four corners): the model is within -0.63 to +0.56 dB of the
       capacitance-only extraction, and 0.2 to 2.8 dB above the resistance
       extraction, most at code 7 and 4.6 GHz, because the model carries
       the four paths alone while the extraction also has the substrate
       under M1 and the grounds of the MIMs and switches (SOPLA Design
       Failures, section 28).
   * - R39
     - high
     - Two grounds that both tap the substrate are shorted by the
       extraction.
     - Exactly one ground taps the substrate.
     - LVS of sopla_core on the resistance extraction (CI on commit
       6cdac08): 71 devices and 19 pins match, with vssi, vssl, vssb, vdda
       and vddb apart from vssa, which alone taps the substrate.
   * - R40
     - medium
     - The plan's budgets added to 92 to 95 CPU-minutes of CI.
     - The sign-off on the resistance extraction runs outside CI, and CI
       rebuilds the values at the committed Req target alone.
     - The rebuilt search takes 224 CPU-s at the committed target (1,715
       CPU-s for the sweep of seven targets over the search's three views,
       ``make search``). The whole of ``.ci/run`` on a clean clone with an
       empty HOME took 10.0 minutes and 38.0 CPU-minutes on 8 cores; ``make
       rc`` took 70 minutes and 353 CPU-minutes.

7. Review of the fifth stage's changes
======================================

The changes of the fifth stage to the plan were reviewed twice, each time by
reading the specification and the plan with the change alone and working
cases on stand-in decks of the kit's devices (not the project's netlists):
first the buffer's RC-held pfet source and the ground plan as first built,
then Ld's far end moved to the board. The findings and their fixes are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - F1
     - medium
     - The kit's fixed-width res_high_po cells were reported noiseless in
       ``.noise`` (0 V/rtHz for a 599 ohm strip), which would hide RL's,
       the termination's and Rg's noise.
     - None needed on this machine.
     - Not reproduced: a res_high_po_5p73 strip of 9.4 um gives 3.17
       nV/rtHz in ``.noise`` against sqrt(4kTR) of 3.15 nV/rtHz, at 0 V and
       at 0.5 V across it, and a 0p35 strip of 20 um its own 4kTR (one-off
       decks on the sign-off's corner header).
   * - F2
     - low
     - The output resistance fell to 40.3 ohm at ff_cold with 58 ohm of
       strips, 39.3 ohm with 50 fF more at rfout.
     - Longer strips, which centre Rout between its binding corners.
     - stab bench, strips of 10.4 um: 40.84 to 56.43 ohm on the schematic;
       35.34 ohm at ff_cold on the capacitance-only extraction (CI on commit
       6cdac08), open (SOPLA Design Failures, section 35).
   * - F3
     - medium
     - M1's body on vssa made K depend on the stage's ground bond: K of
       -1.1 at 0.9 nH at ff_cold on the stand-in.
     - The datasheet gives the largest ground inductance from the sweeps;
       the stab bench holds K at it.
     - stab bench: K of 2.3 at worst on the schematic with the fixture's
       bonds and 2.75 on the resistance extraction (ff_cold), where it
       holds up to 0.65 nH a ground pin; below 1 at every corner on the
       capacitance-only extraction (CI on commit 6cdac08) and at every
       ground inductance there (``make bonds``); open (SOPLA Design
       Failures, section 37).
   * - G1
     - high
     - The board decoupling's series inductance at Ld's end adds to Ld; 0.5
       nH lifts S21 at 4.6 GHz by 1.07 dB on the stand-in.
     - The datasheet defines Ld as the whole loop to the board's
       decoupling, with its ±10% on that total.
     - Datasheet, section 9.
   * - G2
     - high
     - vssa still carried the load's capacitive current: S11 of -5.3 dB
       with the passive extremes and a 0.5 nH ground bond on the stand-in.
     - CL and the trim switches' sources on a pin of their own (vssl, two
       bonds), the switches' bodies on vssa; the search returns CL and the
       bank through that bond.
     - s11 bench with the passive extremes and the input ground's bond at
       +-10%: -4.29 to -6.37 dB at ff_cold on the schematic before and
       after vssl with the same values; -5.77 dB at ss_cold on the
       capacitance-only extraction after the search (CI on commit 6cdac08),
       open.
   * - G3
     - medium
     - With Ld on the board, the stage's power comes from vdd_board, which
       a power figure of the chip's pins alone leaves out.
     - The power bench reads the supply that feeds the pins and vdd_board.
     - power bench: 19.47 mW at tt, code 4, detectors on (CI on commit
       6cdac08), against 28.
   * - G4
     - medium
     - Ld's end reaches rfout at -4.6 dB in band on the stand-in, so noise on
       the board's supply there adds to the output.
     - The datasheet gives that transfer and asks for bulk decoupling at
       Ld's end.
     - Datasheet, section 9.
   * - G5
     - low
     - A fixed 1.8 V at vdd_board reads M2's headroom 88 mV high at 1.71 V.
     - vdd_board from the corner's supply, the same rail as the pins.
     - Every bench ties vdd_board to its supply source.
   * - G6
     - low
     - The plan's decoupling "at Ld's supply end" now lies on the board; 12
       pF at the ld pad would short Ld.
     - The stage's decoupling sits at its vdda and vssa pins; CL and the
       trim row take a short strap to vssl.
     - LVS of sopla_core with the vssl pin.

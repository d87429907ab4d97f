=====================
SOPLA Design Failures
=====================

Each note gives a failure met while the first transistor-level SOPLA was
brought up, the run that showed it, its cause and its fix. Figures are from
the schematic. Runs are named by the command that made them.

1. Buffer gain short of its budget
==================================

The buffer gave -5.6 dB from node d to rfout at tt where the gain chain
budgets -2.5 dB, so S21 stood near 10 dB (an AC probe deck derived from
``signoff sim signoff/sopla.toml s11 --corner tt``). M3 was 60 um wide at
3.3 mA, and its gm of 21 mS was far below the 33 mS that 25 ohm of load needs,
because a narrow device at that current runs at a high overdrive.

M3 was widened to 120 um and its bias raised to about 4 mA. With M4 then at
200 um the buffer gave -3.4 dB in the circuit and S21 rose by about 2.2 dB.
With M4 at 150 um (section 6) the buffer bench gives -2.2 dB at tt
(``signoff run signoff/sopla.toml``, buf bench).

2. Detectors out of test mode at ss_cold
========================================

At ss_cold det_rf idled at 1.54 V with VDD at 1.71 V, less than the 0.2 V
drop that the procedure takes as proof of test mode, so the trim and det
benches stopped (``signoff run signoff/sopla.toml``, ss_cold). The replica
stack of two diode-connected nfets needed about 1.4 V at -40 C, which left the
idet mirror in triode and the detectors at about 17 uA.

The cascode gates are now lifted above vdb by a resistor (Rc) in place of the
second diode, and the idet switch was widened. The stack needs about 1.25 V,
and det_rf idles 0.28 V below VDD at ss_cold.

3. Detector square law compressed near triode
=============================================

With Rc at 6 kohm the detectors kept only 0.25 V of drain against a VDSAT of
0.17 V, and K2 fell from 9.7 to 4.4 V/V^2 at tt, below half its design value
(``signoff sim signoff/sopla.toml det --corner tt``). Rc was raised to 9 kohm,
which gives about 0.4 V of drain. K2 was then 7.5 V/V^2 at tt and lay
between 6.3 and 11.7 V/V^2 over the corners, inside the procedure's window,
but not at one crossing (section 23).

4. Trim readings taken before the detector bias settled
=======================================================

At ss_hot the trim bench read dV of 0.43 mV, under the procedure's floor, and
negative for most codes (``signoff run signoff/sopla.toml``, ss_hot). det_rf
still moved by about 2 mV for 120 ns after det_en first rose, while the bench
read the source-off level 40 ns after that write. The bench then waited
160 ns after the first write before it read the source-off level, and waits
260 ns since the finding of section 13. A tester must wait as long.

5. Tone source loaded by the port's own 50 ohm
==============================================

The first det bench added a tone source through 50 ohm beside the .sp port
source, whose own 50 ohm stays in the circuit in transient. The tone reached
rfin halved, and the detector gain read about 2.5 dB below S21. The det bench
now drives the tone from the port source itself (its ``sin`` waveform), and
the trim bench's transients have no port source.

6. Output resistance over the corners (open)
============================================

The buffer's output resistance, taken as 1 / Re(Yout) from S22 at 4 GHz, is
47.7 ohm at tt, 57 ohm at ss_cold and ss_hot and 35 ohm at ff_cold
(``signoff run signoff/sopla.toml``, stab bench). The project holds it to
50 ohm within 20%, so ff_cold misses. The first figure, the real part of Zout,
also counted the pad and drain capacitance and read 41 ohm at tt; it was
replaced by the parallel resistance.

The pfet diode sets 1/gm4. Over the locked corners its gm moves by about 1.6
times, because the constant-gm bias raises the buffer current where the bias
resistors are low (ff) and the pfet's mobility is highest at -40 C. Three
attempts are recorded below.

=========  ==============================================  ==========================
Attempt    Change                                          Output resistance (ohm)
=========  ==============================================  ==========================
1          M4 200 um                                       30 (ff_cold) to 50 (ss_cold)
2          M4 260 um with 25 ohm of poly in its source     43 (ff_cold) to 72 (ss_hot)
3          M4 150 um, no source resistor                   35 (ff_cold) to 58 (ss_cold)
=========  ==============================================  ==========================

The source resistor did not narrow the spread, because the locked corners pair
the fast devices with low resistors. Attempt 3 is kept. A bias for the buffer
that tracks the pfet's gm, rather than the nfets', is the remaining way in.

7. K2 of a tone against K2 of the steps (open)
==============================================

The detk2 bench compares K2 of the RF detector under a 4 GHz tone of about
30 mV on its gate with K2 from the 30 mV vcal steps on the reference detector
(``signoff run signoff/sopla.toml``, detk2 bench). The design review asks for
0.1 dB. Three attempts are recorded below.

=========  ==============================================  ==========================
Attempt    Change                                          K2 match over corners (dB)
=========  ==============================================  ==========================
1          cascodes of 4/0.5 um, drains not bypassed       0.05 (ss_hot) to 0.28 (ff_cold)
2          100 fF MIM on each detector drain               0.26 (ff_cold) and 0.34 (tt)
3          cascodes of 16/0.5 um, drains not bypassed      0.13 (ss_cold) to 0.29 (ss_hot)
=========  ==============================================  ==========================

Attempt 1 is kept. The difference does not depend on the amplitude from 20 to
50 mV, so fourth-order terms do not explain it. It moves with frequency
(-0.14 dB at 1 GHz, +0.13 dB at 4 GHz at ff_cold), and the drain bypass moved
it by 8%, so the detector's drain swing at RF is the likely cause. The
detector-derived gain still lies within 0.36 dB of S21 at every corner and
0.6 dB over the mismatch samples, against the specification's 1.5 dB.

The detectors were later widened to 8/0.5 um for K2's window (section 23).
On the detk2 bench the match is then 0.12, 0.18, 0.19 and 0.09 dB at tt,
ss_cold, ss_hot and ff_cold (`signoff run signoff/sopla.toml`), 0.19 dB at
worst against 0.28 before, still above 0.1 dB.

8. Noise temperature of an instance temp
========================================

ngspice 45 accepts ``temp=16.85`` on a resistor, but .noise then runs that
resistor at 290 K plus the nominal temperature in Celsius, 317 K. The noise
bench therefore makes its source and load resistors noiseless (``noisy=0``)
and adds the source's noise at 290 K by arithmetic (``sopla.rf.nf_db_added``).
A matched 3 dB pad through the same path gives 3.01 dB in the tests.

9. Req of 100 ohm left no S11 margin
====================================

Once the bottom-plate load of Cdc on gi was modelled, a search at Req of
100 ohm only just reached the search's own -7 dB bound (``make search``). The
search now tries 120, 110, 100, 90 and 80 ohm in that order and took 120 ohm,
with a predicted worst S11 of -7.53 dB. On the transistors s11_tol_db is -6.9
dB at ss_hot against the specification's -6 dB, so about 0.6 dB of the search's
margin is taken by what its network model omits.

10. Junction perimeters of the multi-finger devices
===================================================

The first netlists gave M1 and M2 a drain and source perimeter of 12.2 um,
as if only the contact strips' ends counted. Forty fingers of 5 um need about
212 um, because the kit's models count the gate edge in the perimeter, so the
sidewall capacitance at node d and at the cascode node was undercounted. The
characterisation deck of the search showed the gap. Every MOSFET now carries
areas and perimeters worked out from its fingers: a drain strip of 0.29 um by
the finger width for each pair of fingers, and a perimeter of twice the strip's
width plus length. The trim switches and the buffer's devices had the same
slip and were mended with them.

11. S11 over the passive extremes at the edge of its bound
==========================================================

With the passive extremes, s11_tol_db was -6.92 dB at ss_hot on the
schematic, and -6.68 dB at ff transistors with high passives, while the
search had predicted -7.53 dB. The search's network model left out three
things at the worst case. M1 was characterised at a forced 6 mA, but the
bias block gives 3.75 mA at ss_cold and 4.26 mA at the ff crossing. Cdc's
bottom-plate load of about 25 fF on gi was counted by the search but is not
in the kit's MIM model, so the schematic has none. The stack was taken at
4 GHz alone, which left 0.1 to 0.2 dB at the band edges.

The characterisation now biases M1 from the bias block, adds the crossings
ss_low and ff_high, and takes the stack at 3.1, 4 and 4.8 GHz. The search
interpolates the stack over the band and holds S11 with and without the
plate load. The s11 bench also moves Ld and CL by 10% on the worst input
case. Cdc lies on the 3 pF low edge of the plan's range, because its plate
loads gi.

The attempts on the design's own -7 dB on the schematic are listed below,
each from ``make search`` and the s11 bench on the schematic.

=========  ==============================================  ===============================
Attempt    Change                                          Result
=========  ==============================================  ===============================
1          M1 at the bias block's current, the stack over  -6.96 dB at ss_hot, -7.03 dB at
           the band, Cdc's plate load both ways            ss_cold
2          attempt 1 with the drawn core's wiring in the   -6.96 dB at ss_hot
           search
3          the repaired model of section 17, S11 held in   -7.12 dB at ss_hot and -7.20 dB
           a schematic view without wiring                 at ss_cold, -6.84 dB at ff
                                                           transistors with high passives
=========  ==============================================  ===============================

The model of attempt 3 gives the schematic's S11 within 0.01 dB, and its
best input network at Req of 140 ohm reaches -6.98 dB at code 4 over the
spread, with Cdc on the low edge of its range. The crossing's -6.84 dB,
at code 0, is therefore out of reach of this input network and stays open.

12. Trim bank without reach
===========================

In the first cut, codes 0 to 7 moved S21 by 0.3 to 0.4 dB in one direction
at all three test frequencies, so the procedure picked code 6 or 7 at three
corners with nominal passives. The load's peak lay above 4.6 GHz, and seven
20 fF units were a small part of node d. The attempts are listed below, each
from ``make search`` and the trim bench on the schematic.

=========  ==============================================  ===============================
Attempt    Change                                          Result
=========  ==============================================  ===============================
1          20 fF units on 12 um switches, search at code   codes 6 and 7 at nominal
           4 only                                          passives, reach 0.3 to 0.4 dB
2          88 fF units on 24 um switches, eight RL strips, code 4 at tt, 3 at ss_hot, end
           search picks the load with the tester's code    codes 1.05 dB (tt) and 0.42 dB
           in every scenario                               (ss_hot) below the pick
3          attempt 2 with the drawn core's wiring in the   extracted core: codes 4, 3, 3
           search, CL down to 5 fF                         and 7, end codes 0.71, 0.45 and
                                                           0.27 dB below the pick at tt,
                                                           ss_cold and ss_hot
4          the search's model with the buffer, the bank    extracted core: codes 3, 2, 2
           and the chip's supply from their                and 5, end codes 0.89, 0.57,
           characterisation (section 17), Ld from 1.44     0.52 and 1.22 dB below the pick
           to 1.79 nH                                      at tt, ss_cold, ss_hot and
                                                           ff_cold
=========  ==============================================  ===============================

After attempt 3 the least gain of the extracted core at ff_cold still rose
by 0.11 dB from code 6 to code 7, because the search's model gave the bank
more reach at the top of the band than the circuit has (section 17). With the
model repaired, the search moved Ld up by a quarter, which brought the pick
inside the code range at every corner with the leverage of code 7 over code 0
at 4.6 GHz between -2.5 dB (ff_cold) and -6.3 dB (ss_hot) (``signoff run
signoff/sopla.toml``, trim bench).

The plan's unit of 25 to 45 fF assumed 0.8 pF at node d. Node d holds the
stack's drain, the buffer's input of about 160 fF through Cc and the bank
itself, and the search needs the bank's swing to hold the pick off both end
codes at every corner, which took 88 fF units.

13. Trim readings before the bias networks settled
==================================================

Each code was read 11 to 15 ns after a 16 ns tone started, so the
procedure's gain at 4 GHz lay up to 1.64 dB (ss_hot) below the AC S21 at the
same code. The tone now stays on while the codes are written, and each code
is read after the datasheet's waits with a window at half the wait beside
the final one. In trim bench runs on the schematic at tt with Rbb of
25 kohm, the reading came within 0.11 dB 30 to 40 ns after the tone started
and within 0.02 dB at 100 ns, with a tail past 60 ns from Rbb and Cc. Rbb was
cut from 25 to 5 kohm, which removed the tail. On the extracted core the first
code still moved by 0.15 dB (ss_hot) and 0.14 dB (ss_cold) between 50 and
100 ns after the tone started, so the tone wait is 200 ns, and a later code
moved by up to 0.10 dB between 40 and 80 ns (ss_hot, 4.6 GHz), so the code
wait is 100 ns (``signoff sim signoff/sopla.toml trim --corner C``). After a code
change the reading follows rfout's DC level through the fixture's 100 pF
output coupling (about 10 ns) and Rbb Cc. Rg had no effect on either.

With the tone's ripple averaged over a whole number of periods, a slower
drift showed under every code at ss_hot on the extracted core: det_rf's idle
level still rose with a 24 ns tail 160 ns after det_en, and read 37 to 46 uV
below its settled value, so the drops of later codes shrank by up to 0.1 dB
between their two windows. The tester's source-off read now waits 260 ns,
which leaves 6 uV (``signoff sim signoff/sopla.toml trim --corner ss_hot``,
idle_drift_uv).

14. Ground return through the package (open)
============================================

With the fixture's ground return of 0.5 nH and 0.1 ohm in place, K fell to
-2.25 at 0.45 GHz at tt and S11 rose to -1.96 dB in the first cut (stab and
s11 benches with the return, schematic). That design tolerated 0.1 nH (K of
1.31) but not 0.2 nH (K of -0.12). On the extracted core after the last
search, K with the return is -1.37 at tt and -1.21 to -1.72 over the corners,
and s11_return_db is -3.39 dB at tt (``signoff run signoff/sopla.toml``). The
drain current returns through the ground bond while CT and the
input pad are referred to the same vss, so the bond's voltage feeds the
input, which gives a negative resistance. Three attempts are listed below,
each on the first cut's schematic at tt.

=========  ==============================================  ===============================
Attempt    Change                                          Result
=========  ==============================================  ===============================
1          buffer on its own ground with its own return    K -0.11 at 1.12 GHz, S11
                                                           -6.0 dB, Rout 83 to 100 ohm
2          Ls returned to vss, one ground                  K -0.40, S11 -2.19 dB
3          split grounds with Ls returned to vss           K 0.10 at 5.6 GHz, S11 -0.57 dB
=========  ==============================================  ===============================

The remaining way in is separate ground domains for the input network and
the output stage, each with its own bonds, which changes the architecture.
The project's row k_ground_return stays open. The k row judges the chip with
its ground at the package, as the locked limits ask.

15. Wiring of the drawn core at node d
======================================

The first extraction of the core gave code 4 an S21 floor of 7.67 dB at
ss_cold against the core row's 8 dB, and 11.31 dB at tt against 13.71 dB for
the same netlist without its wiring capacitors (core bench,
``signoff run signoff/sopla_core.toml``). The search had estimated 25 fF of
wiring on d and 10 fF on s, and the extraction held 120 fF on d (39 fF to
vss and 30 fF to s among it) and 78 fF on s. Taking the wiring off one net
at a time in the extracted deck gave back 1.3 dB for d, 0.8 dB for g and
0.4 dB for the buffer's gate node.

Two fixes were made. The drawing keeps the stage's drain and source metal to
their own bus bands, carries d out on metal 2, joins the load strips on
metal 2 and keeps each MIM's top metal inside its capm, which brought the
wiring to 56 fF on d and 38 fF on s. The search now reads the wire loads
from the extraction of the drawn core (``make wires``), counts the buffer
gate's wiring through Cc, and adds the plates' wiring to each trim unit. With
these loads the search left CL on the low edge of its range and held every
bound only once its gain aim was taken from 10 to 9.5 dB, which keeps 1.5 dB
over the 8 dB floor for the network model's own error.

16. Search stopped short on the worst-case kinks
================================================

With seven device cases the search wrote nothing, because its predicted
flatness was 3.18 dB against its 3 dB bound (``make search``). A run with a
smaller margin on the end codes found a load that met every bound, so the
Nelder-Mead simplex had stopped on a kink of the worst case rather than at
its optimum. Each start is now restarted twice from its end point. An end
code chosen by the procedure used to give an interior margin of zero
whatever the load, a flat cost that the simplex could not leave, so its
margin is now minus its step from the code beside it.

17. Search model without the chip's supply, the buffer's band and the bank's loss
=================================================================================

The extracted trim bench picked end code 7 at ff_cold where the search had
predicted code 6. Against the AC S21 of the extracted core at codes 0 and 7
with nominal passives (trim bench, ``signoff sim signoff/sopla.toml trim
--corner C``), the search's network model read 1.5 to 2.9 dB high, and its
error at code 7 fell by 0.8 to 1.2 dB from 3.3 to 4.6 GHz, so the model gave
the bank more reach at the top of the band than the circuit has. Three parts
of the circuit were missing from the model. The buffer was a flat 2.5 dB
loss behind a fixed 160 fF, while its characterised loss runs from 1.7 dB
(ff_cold) to 3.8 dB (ss_cold) (``make char``, buffer run). The bank's
switches were ideal, while the seven switches on add 1.4 mS of loss at
4.6 GHz at tt (``make char``, bank run). Ld was returned to an ideal
supply, while in the circuit it returns to the chip's vdd, which sits on the
core's 24 pF of decoupling beside the 1 nH supply bond and carries the
buffer's own signal current of about 15 mA a volt at d. In a one-off run of
the trim bench's AC deck on the schematic at ff_cold with the supply bond
shorted, S21 moved by up to 0.7 dB and came within 0.3 dB of the model at
both codes.

``make char`` now runs the buffer and the bank at every corner, and the
search puts back Cc and the unit MIMs at each MIM corner, the wiring of bg
and of the plates, and the chip's vdd from the core's decoupling netlist and
the fixture's bond. rfout's 75 fF of wiring is left out of the buffer's
gain, which it changes by under 0.02 dB by hand estimate. The network check
of the search runs the real bank, buffer, decoupling and bond around the
transistors. Its first run, still on an ideal supply, was 0.85 dB off the
model and stopped the search. Against the extracted core of the design before, at codes 0 and
7 (trim bench AC runs of ``signoff run signoff/sopla.toml``), the model now
lies within -0.36 and +0.46 dB at tt, ss_cold, ss_hot and ff_cold, with no
trend between the codes, and with the
wiring left out it gives the schematic's worst S11 over the passive
extremes within 0.01 dB at the same corners (-7.68, -7.03, -6.96 and
-7.75 dB). The search now holds S11 in two views, the drawn core with its
wiring and the schematic without it, and gain and flatness in the drawn one.

With the repaired model no Req target from 140 down to 80 ohm meets every
bound of the search over the +-10% spread (``make search``). At 140 ohm the
best design gives a worst S11 of -6.98 dB against the bound of -7 dB and a
flatness after trim of 3.44 dB against 3 dB, at ff_hot with the MIMs high
and every passive but Ls at +10%, where even code 0 leaves the load's peak
too low. Lower targets give a worse S11 and the same misses. The search
used to write nothing and fail when it missed a bound. It now writes its best
design with the misses listed in its header and exits normally, and the
misses stand in the open items. On the extracted core the design picks an inside code at every corner, with
S21 of 11.19 dB at worst (ss_cold) and a flatness of 1.87 dB at worst
(ff_cold) at nominal passives (``signoff run signoff/sopla.toml``). S11 with
the passive extremes is -6.41 dB at worst on the extracted core (ss_cold),
and on the schematic between -7.12 and -7.93 dB at the four corners and
-6.84 dB at the crossing of ff transistors with high passives, where the
s11 bench's code 0 is 0.1 to 0.15 dB worse than the search's code 4.

The search is sensitive to small changes of its inputs. With the wire loads
of this design's own drawing, which differ by under 1 fF, the same search
settled on Ld of 1.67 nH with a gain floor of 8.36 dB over the spread and an
end code 0.25 dB below the pick at ff_cold. The committed wire loads are
therefore those of the drawing before, which the search was run on.

Three attempts on the flatness bound were made with the load search alone,
on the input network of the design before and with the model before the two
views were split. Lowering the gain aim, the reset floor and the end-code
margin to 9.0, 9.5 and 0.3 dB gave 3.45 dB, and to 8.5, 9.0 and 0.5 dB gave
3.43 dB. Trim units of 7.5, 8.5 and 10 um in place of 6.5 um gave 4.49, 4.33
and 3.70 dB, with the gain floor below 8 dB for the two larger ones. The
flatness over the spread is set by the load's peak at the MIMs' high corner
with every passive at +10%, which even code 0 cannot lift, so it stays open.

18. Trim bench over its CPU budget
==================================

On the extracted core the trim bench took about 8.4 CPU-minutes a corner
against 3. With the register co-simulated in each tone run, ngspice rejected
a fifth of its time steps at ten points a period of the tone, and none
with fixed levels in its place (rusage of the 4.0 GHz deck at ss_hot, first 450 ns).
The register takes nothing back from the analog circuit, so its outputs are
now recorded once in a run of the tester's writes and drive the trim and
det_en pins in the other runs. The tone runs take eight fixed steps a period,
and the tone is driven at f pi / (8 tan(pi / 8)), about 5% below the test
frequency, so that the trapezoidal rule sees the circuit at the test
frequency. Each read window is a whole number of the tone's periods, which
brought the readings at eight and ten steps a period within 23 uV of each
other at ss_hot. Each tone run starts 10 ns before the source-off read from
the operating point with det_en high and code 0 written, and a separate run
without the tone follows det_en from its write through the tester's wait.
The bench then takes 154 to 158 CPU-seconds a corner on the design before,
and 157 s at ss_hot on the present one (``/usr/bin/time signoff sim
signoff/sopla.toml trim --corner C``).

19. Model fit
=============

The first noise fit of the model failed at ff_cold, where the transistors'
output noise came out below the model's passive noise alone. The model's
decks did not include the transistors' header, so they ran at 27 C while
the block runs ran at -40 C, and the coils' and resistors' thermal noise was
too large. Every model deck now sets the corner's temperature, and the fitted
noise current at d is positive at all four corners.

The gain compression was first taken against the AC gain of the same
circuit. At 16 fixed steps a period the transient's gain at a 5 mV tone is
0.19 dB below the AC gain, which read as compression at every level and
gave a cubic term that did not scale with the square of the level (1.04 dB
at 50 mV, 2.9 dB at 100 mV). The compression run now starts with a 5 mV
level, which is the reference, followed by 20 and 40 mV, where the loss is
0.21 and 0.74 dB at tt, close to the ratio of 4 of a cubic term.

The model records first read det_rf as the plain mean of 4 ns windows after
8 and 12 ns of the tone, and the two windows differed by 0.26 dB at tt.
Longer tones (up to 48 ns) left ten, then six, of the 128 runs at ss_hot
just above 0.1 dB. det_rf carries the tone's ripple through its 2 ns filter,
about 13 mV from the first-order term of the square law against drops of a
few millivolts, and a window that is not a whole number of periods keeps a
part of it. The records now integrate each window over a whole number of the
tone's periods, after 20 and 24 ns, and every run at every corner agrees
between its windows within 0.014 dB (ss_hot).

20. Register flow
=================

The first runs of the register through the stock flow met four problems.
The port buffers came out as clkdlybuf4s15_1 delay cells, which the resizer
kept because they share the buffers' footprint, and the reset net had a
0.71 ns slew at the slow corner. The flow now names buf_4 for the port
buffers. ABC's speed script mapped the load enable to and4bb_4 and mux2_4,
and the sle path missed setup by 23 to 35 ps at ss_100C_1v60. The area
script maps it to NAND gates, and the setup slack rose to 0.62 ns. A die of
40 by 40 um stopped with PDN-0185, because the kit's power grid needs about
29 um of core, so the die is 45 by 45 um with a 35 um core. The flow reads
ABC's clock period from the SDC's text, where the period is a Tcl variable,
so the period is also given in the flow's configuration.

21. Input IP3 below its stretch limit
=====================================

The model's input IP3 at 4 GHz is -12.3 to -15.9 dBm over the corners
against the stretch limit of -10 dBm (model bench, extracted core). In the
compression run at tt, a 40 mV source amplitude lowers the gain to rfout by
0.74 dB while the swing at d loses only 0.05 dB, so the buffer, with its
pfet diode load, compresses first, which is where the model places its
cubic term. Three attempts were run with the model bench at tt on a copy of
the design. A buffer current 1.5 and 2 times the present one (XP3 of 135
and 180 um) raised IIP3 to -12.7 and -11.5 dBm on the extracted core, but
lowered the output resistance at ff_cold to 31.5 and 28.7 ohm (stab bench,
extracted), further below its 40 ohm floor. RL of 17.6 ohm in place of 21.1
ohm, to take gain out ahead of the buffer, raised the load's peak instead:
S21 at 4 GHz rose from 15.6 to 16.1 dB and IIP3 fell from -14.1 to -14.6
dBm on the schematic. The output resistance and the 8 dB gain floor bound
the buffer's swing, so the row stays printed as unmet.

22. CI over its CPU budget
==========================

The whole of CI took 99.4 CPU-minutes against the plan's 60, and the
rebuilt search, which tries every Req target, is its largest part. A profile
of one target (Req 140 ohm) showed that the Nelder-Mead refinement spends
its time in the batched 6 x 6 solve of the input network, in the trim's
gains and in the load's admittance. Three attempts were timed with
`/usr/bin/time make search_rebuilt` on one machine, the seven Req targets
side by side on 8 cores, each from an empty build/search, and each rebuilt file
compared with the committed values:

- OpenBLAS on one thread (OPENBLAS_NUM_THREADS=1), since every job ran
  its own thread pool: 2362 CPU-seconds against 2289, no gain, and the
  environment setting was not kept.
- The search computed the gain of all eight codes over the band and kept
  one: the tester's picked code in the spread, the reset code at the
  corners. It now computes only the code that it keeps, without S11, and
  the input search takes the load's admittance once, since RL, Ld and CL
  are held while it runs. The gains are equal to the last bit (compared
  once on the device data, and in a test of the search on its own case) and
  the written values are unchanged: 1661
  CPU-seconds, 30% less, and 5.4 minutes of wall time in place of 9.2.
  Kept.
- The input network's nodal matrix is a ladder from rfin to g and then the
  stack's full 3 x 3; eliminating the ladder node by node and solving the
  3 x 3 cut the user time of one target (Req 110 ohm) from 162 to 146
  CPU-seconds with the same written values, but its temporaries added 38
  seconds of system time, 184 in all. Not kept.

With the second change the whole of CI on a clean clone took 58.4
CPU-minutes and 11.2 minutes of wall time, within the budget; that machine
ran the trim bench at tt in 183 CPU-seconds, so the margin is small on a
slower one. The rest of CI is the benches on the extracted core at four
corners, the 20 mismatch runs and the faults.

23. K2 outside the procedure's window at the slow hot crossing
==============================================================

At ss transistors with low passives, 85 C and 1.71 V, the crossing runs
stopped the procedure: K2 from the vcal steps was 3.6 V/V^2, 0.48 of its
design value of 7.5 against the window of 0.5 to 2. With 4/0.5 um detectors
at 41 uA, K2 sat near the strong-inversion value RD beta / 2, which follows
the resistors (low passives) and the mobility (85 C, ss) together; across
the locked corners it ran from 6.2 (ss_hot) to 12.1 V/V^2 (ss_cold). In
moderate inversion K2 leans instead on the current through RD, which the
beta multiplier raises where its resistor and the mobility are low, so a
lower current density flattens it. Three widths of the detectors, their
replica and cascodes were run on the detk2 bench, schematic, one corner at
a time (`signoff sim signoff/sopla.toml detk2 --corner C`, and the crossing
configuration for ss_low):

=====  ==========  ===========================  ====================================
Width  K2 at tt    K2 over tt, lowest, highest  K2 match (dB), worst of the corners
=====  ==========  ===========================  ====================================
4 um   7.5 V/V^2   0.48 (ss_low), 1.60          0.28 (ff_cold)
6 um   13.5 V/V^2  0.58 (ss_low), 1.54          0.22 (ss_hot)
8 um   19.4 V/V^2  0.62 (ss_low), 1.49          0.19 (ss_hot)
16 um  38.7 V/V^2  0.66 (ss_low), 1.44          not run
=====  ==========  ===========================  ====================================

8 um is kept: 16 um gains little more on the window and doubles again the
gate on rfout. The gate's capacitance lowers alpha from 0.938 to 0.888
(AC of the whole circuit at 4 GHz, tt, code 4, test mode), and K2_DESIGN is
the det bench's K2 at tt, 19.2 V/V^2. With those constants det_err on the
det bench without mismatch (`signoff sim signoff/sopla.toml det --corner C
--samples 0`, extracted core) was 0.13, 0.02, 0.09 and 0.55 dB at tt,
ss_cold, ss_hot and ff_cold, and 0.19 dB at ss_low on the crossing
configuration. The drain floor of the readings stays 0.5 mV, about a tenth
of the drop expected at 8 dB of gain.

The planted fault on the reference detector's length was a patch against
the 4 um lines and stopped applying, which the sign-off's fault run reported
as an error. It is drawn again against the 8 um lines and still caught:
det_err is 1.70 dB at tt and 1.59 dB at ss_cold with it (det bench without
mismatch, on a copy).

The model bench took alpha from its AC run in normal mode, with the
detectors off, where their gates hold less charge: 0.937 at tt against 0.888
in test mode with the 8 um detectors, 0.24 dB of alpha squared in the model's
readings. It now takes alpha in test mode, where the procedure reads it, and
the input admittance of the RF detector still in normal mode.

24. S21 flatness at the reset code before trim (printed row)
============================================================

Before trim, at the reset code 4, S21 flatness is 3.19 dB at ss_cold and
3.14 dB at ss_hot on the extracted core against the printed 3 dB (trim
bench). The load's peak moves with the corner, and the trim takes it back
(1.87 dB at worst after trim). Three changes of the load were run on the
search's network model, which gives 2.98 and 2.93 dB at those corners for the
present design (0.2 dB under the extracted core), at nominal passives over
the search's seven corners, then over its +-10% spread of every passive
(`sopla.search.evaluate`):

=======================  ===================  ================  ===================
Load                     Worst flatness at    Trimmed gain      Trimmed flatness
                         code 4, corners      floor, spread     and S11, spread
=======================  ===================  ================  ===================
present (RL 21.1 ohm)    2.98 dB (ss_cold)    9.48 dB           3.44 dB, -6.98 dB
Ld -10%                  3.01 dB (ff_cold)    not run           not run
RL 23 ohm, Ld -10%       2.50 dB (ff_cold)    8.36 dB           3.32 dB, -6.96 dB
RL 25 ohm, Ld -10%       2.53 dB (ss_hot)     8.54 dB           3.07 dB, -6.99 dB
=======================  ===================  ================  ===================

A lower Ld alone moves the worst corner from the slow to the fast side. A
lower Q of the load with a lower Ld brings the reset code's flatness under
3 dB, but takes about 1 dB off the trimmed gain floor over the spread, which
then stands 0.4 to 0.5 dB above the 8 dB limit of the trimmed S21 in the
model. The design keeps the gain margin of the row that the specification
holds and prints the untrimmed flatness as unmet; such a load would also
need a new search with the reset code's flatness in its cost and a redrawn
core (RL is drawn).

25. Gate network of M1 against its load on g
============================================

The first drawing contacted M1's gates on one side only, through a 0.29 um
bar of metal 1 fed from its end, and the resistance extraction put 33.9 ohm
between g and M1's gates (``make wires``, the path resistance of sopla.wires).
Three stages were drawn with the gates contacted at both ends of every finger,
the top contacts on a staple row beyond the vcas row, and searched at a Req
target of 140 ohm with the path resistances in the network model:

================================  ==========  ===========  ==============  ===============
Stage                             Gate path   Wiring on g  Worst S11,      Trimmed gain
                                                           spread          floor, spread
================================  ==========  ===========  ==============  ===============
40 fingers of 5 um, one side      33.9 ohm    30.3 fF      not searched    not searched
64 fingers of 3.125 um, both      12.0 ohm    76.0 fF      -6.41 dB        6.70 dB
40 fingers of 5 um, both          19.0 ohm    55.2 fF      -7.06 dB        7.67 dB
================================  ==========  ===========  ==============  ===============

Shorter fingers lower the gate path, but every finger adds poly outside the
channel, whose fringe to the substrate loads g (the 64-finger stage carried
581 um of poly perimeter on g in Magic's extraction). The extra load on g
costs more of S11 and the gain than the resistance it saves, so M1 keeps
40 fingers of 5 um, contacted at both ends. Note that the extraction lumps
each finger's gate into one node between its two contacts, which gives about
a quarter of the finger's poly resistance, where a gate distributed along the
finger and contacted at both ends gives a twelfth, so the extracted 19 ohm
overstates the gate path. The plan's budget of about 5 ohm is not met on the
extraction and stands in the list of open items.

26. Ground of the redrawn core
==============================

The first redraw kept one vss across the core, with its port at a single
label: on the resistance extraction the trim switches' ground lay 15 to 30 ohm
from the port, the vcas bypass 18 ohm and CT 8.6 ohm, and the core's S21 at
code 4 was 5.24 dB at tt (``signoff sim`` of the core bench on a copy of the
core's configuration). A second vss label on the same metal does not make a
second port, because the extraction takes one label of a connected net as its
port node. The stage's and the buffer's grounds were then drawn apart and
listed as joined, so that each labelled piece meets the port, and the stage's
ground got a spine beside the ring, a rail on metals 1 to 3 and wide ties to
CT, the bypass, the ring and the trim switches.

Tying M3's tap ring to the buffer's ground then merged the two grounds again
through the substrate, and the extraction reached the stage's ground through
about 3.2 kohm of substrate from the buffer's label: S21 at code 4 was
7.11 dB at tt. M3's ring moved to the stage's ground, which alone taps the
substrate, and the buffer's ground touches no tap, which gave 8.74 dB at tt
and 5.20 dB at ss_cold (``signoff run signoff/sopla_core.toml``). The two
grounds stay one net in the schematic and in LVS.

27. Wiring capacitance of the redrawn core
==========================================

The wiring that carries the stage's current added capacitance where the
network is most sensitive. Metal 1 over the whole finger on s and d puts the
strips side by side, 29 fF from d to s against 11 fF before; a g staple row
next to d's band gave 14.2 fF from g to d (Miller), which the vcas row placed
between them brings to 6.9 fF; an s strap as wide as the stage over the rail
gave s 112 fF, 70 fF with a 12 um strap; d and ld both on metals 2 and 3 along
the load strips' heads gave 12.8 fF between them, and d now runs on metal 3
and ld on metal 2. The search's own figures over the spread moved from the
old drawing's loads and model to the new drawing's loads with the path
resistances (the values files' headers):

====================  ==================  ==================  ==================
Figure                Old drawing         Redrawn core        Redrawn core, S11
                                                              also held on the
                                                              capacitance-only
                                                              view (section 29)
====================  ==================  ==================  ==================
Worst S11             -6.98 dB            -7.02 dB            -6.56 dB
Trimmed gain floor    9.48 dB             7.53 dB             7.53 dB
Trimmed flatness      3.44 dB             4.23 dB             4.58 dB
Wiring on g, s, d     30, 38, 56 fF       57, 63, 95 fF       52, 63, 96 fF
Gate path             none in the model   19.0 ohm            20.2 ohm
====================  ==================  ==================  ==================

The g and vcas staple rows now stand 0.15 um from the diffusion, where the
pads clear the other net's gates sideways, against 0.36 um for a bar; that
took g's wiring from 57 to 52 fF. RL sits at its shortest strip of 1 um
(16.2 ohm for eight strips): the load's gain floor and flatness over the
spread want a lower Q than the strips can give, and a ninth strip would add
to node d.

28. The core's S21 on the resistance extraction at the slow corners (open)
==========================================================================

On the resistance extraction the core's S21 at code 4 is 8.78 dB at tt,
5.21 dB at ss_cold, 6.21 dB at ss_hot and 12.40 dB at ff_cold against the
core row's 8 dB (``signoff run signoff/sopla_core.toml``), where the
capacitance-only extraction of the same drawing gives about 3.8 dB more at
tt. One-off runs at tt with the wiring of one net at a time shorted in the
extracted netlist put that difference on vss (1.8 dB: M1's body through the
substrate to its ring, M3's source contacts, the MIMs' and the switches'
grounds), g (0.7 dB), bg (0.3 dB), s, d and ld (0.2 to 0.3 dB each). Much of
it is the contact resistance of each finger's source and drain, about 40 ohm
a finger on M3, and the substrate between M1's fingers and its ring, which no
wiring reaches. The three drawings of sections 25 and 26 gave 3.30, 3.74 and
5.21 dB at ss_cold. At ss_cold M1 runs 3.4 mA against 5.5 mA at tt (``make
char``), because the bias holds gm of its own long devices rather than M1's
current density (SOPLA Design Review, R28); the bias that holds M1's current
density is the sixth stage's. The row stays open with its best figure.

29. S11 on the capacitance-only extraction (open)
=================================================

The capacitance-only extraction that CI signs off carries the wiring's
capacitance but not the 20 ohm of the gate path that the resistance
extraction puts in series with M1's gate, and that path adds to the real
part of the input. A network searched with the gate path in its model gave
S11 with the passive extremes of -5.34 dB at ff_cold on the capacitance-only
extraction (s11 bench, ``signoff sim signoff/sopla.toml s11 --corner C``).
Three attempts were run, each on the s11 bench of both extractions:

===========================================  ===================  ===================
Attempt                                      Capacitance only,    Resistance
                                             worst corner         extraction, worst
===========================================  ===================  ===================
S11 held on the resistance view alone        -5.34 dB (ff_cold)   not run
S11 also held on the capacitance-only view   -5.63 dB (ss_cold)   -6.14 dB (ss_cold)
Staple rows nearer the diffusion, g 52 fF    -5.72 dB (ss_cold)   -6.26 dB (ss_cold)
===========================================  ===================  ===================

The search's network model reads 0.7 to 0.8 dB better than the s11 bench on
either extraction, as it did on the first drawing (-6.98 dB against
-6.41 dB). The resistance extraction, which carries the gate path, meets the
specification's -6 dB at every corner; the capacitance-only one misses it at
ss_cold, ss_hot and ff_cold, and the row stays open with its best figure.

30. Noise figure on the resistance extraction (open)
====================================================

On the resistance extraction NF is 6.15 dB at tt, 6.95 dB at ss_cold,
8.29 dB at ss_hot and 4.05 dB at ff_cold against the specification's 6 dB,
where the capacitance-only extraction gives 4.00, 4.50, 5.71 and 2.50 dB
(``make rc``, noise bench). The first drawing gave 9.42 dB at tt and 11.84 dB
at ss_hot on the same extraction (single noise runs on a copy of the
configuration with resistance). One-off runs of the ss_hot noise deck with
the wiring of one net at a time shorted in the extracted netlist gave 5.71 dB
with every net shorted and took off 0.81 dB for g (the gate path's thermal
noise), 0.92 dB for vss (0.46 dB of it M1's body through the substrate), 0.30
dB for bg, 0.13 dB for s and 0.12 dB for rfout, each at code 7 and 4.8 GHz.
The gate path is overstated by the extraction's lumped fingers (section 25),
and the rest lies in the contacts and the substrate. A third drawing with two
licons in every staple pad, in place of one, took the gate path from 20.2 to
18.0 ohm and NF at ss_hot from 8.29 to 8.20 dB (a one-off noise run at ss_hot
on a copy of the drawing, values unchanged); it was not kept, because so
small a gain would need the search and both sign-off runs again. NF at ss_hot already had
0.3 dB of margin on the capacitance-only extraction; the margins of NF, with
more current in M3 and a bias that holds M1's current density, are the sixth
stage's. The row is met in CI and stays listed as missed on the resistance
extraction with its best figure.

31. Sign-off record voided by a rewritten layout file
=====================================================

``make rc`` checks, before it writes its document, that every input of both
runs still has the digest that the runs read. A ``make layout`` during the
runs (the layout target of ``make agreement``) wrote the same drawing again,
and the file differed in its GDS timestamps alone, so the document would have
been refused after an hour of runs; the run was stopped and made again. The
layout script now writes the GDS without timestamps, so the same netlists give
the same file byte for byte (two writes compared with ``cmp``).

32. A pfet source from the bias under the buffer's diode
========================================================

The first cut of the terminated buffer fed the pfet source MP from the bias,
through a replica of MP in the bias block, so that M4 carried the difference
of M3's current and MP's. In a trial deck of the buffer with the bias block
over the four corners and three crossings (kept outside the project), M4's
current moved from 0.12 to 0.80 mA, its Vsg reached 1.47 V, rfout fell to
0.19 V at ss with low passives and M3 left saturation (VDS - VDSAT of -8
mV), because a 5% error of either 3.4 mA current moved M4's share by about
half. M4's 1/gm of a few hundred ohm also needs a small current, where its
Vsg is already near the pfet threshold of about 1 V. MP's gate is now held by
18 kohm and 1.8 pF from rfout, so at DC MP and M4 are both diodes sharing one
Vsg and M4 carries exactly 20/300 of M3's current at every corner, while
above about 5 MHz MP is a current source. The diode's 1/gm is then 0.55 to
0.74 kohm at ff_cold, tt and ss_hot with M3 at 4.6 mA at tt (the same trial
deck; SOPLA Design Review, section 7).

33. The input ground's bond in CT's arm
=======================================

With CT's bottom plate on its own pin behind one 1 nH bond, the match that
the previous search had found fell to S11 of -2.7 dB nominal and -1.4 dB
with the passive extremes at tt (``signoff sim signoff/sopla.toml s11
--corner tt --schematic``), and the core's S21 at code 4 from 13.4 to 8.7 dB
at tt. The bond's 25 ohm at 4 GHz against CT's 71 ohm makes the shunt arm a
series resonance near 8.6 GHz, so its effective capacitance rises by 1.45
times at 4.8 GHz and the +-10% spread of the bond adds a sixth extreme. The
search now holds the bond and its spread in the input network, and the pin
takes two bonds (0.5 nH), whose resonance lies near 12 GHz. Searched with the
single bond, the worst S11 over the spread was -5.78 dB in the search's
model and -4.89 to -5.20 dB on the schematic with the passive extremes.

34. The stage's ground moving under M1
======================================

With the ground plan in place, S11 on the transistors came out about 1.3 dB
worse than the search's network at every corner, and K with every ground
bond at 1 nH fell below 1. Runs of the s11 deck at ff_cold with one return at
a time taken ideal (one-off edits of the run folder) put it on vssa: M1's and
M2's bodies (0.9 dB of nominal S11) and the cascode's bypass (0.6 dB), with
the bonds of vssa and vssb shorted giving back all of it. vssa moved because
the stage's load current closed through Ld, the stage's decoupling and the
vssa bond, and because CL and the trim bank returned there. Three changes
were made: the characterisation runs of the stack put M1's and M2's bodies
and the cascode's bypass on a bonded ground, so the search sees it; Ld ends
on the board's decoupled supply (vdd_board), so the load current closes
through the board and Ls; and CL and the trim switches' sources return on a
pin of their own (vssl) with two bonds, the switches' bodies staying on
vssa (SOPLA Design Review, section 7, G2). The search's network check agrees
with the transistors again (within 0.4 dB of gain at typical), and S11 with
the passive extremes at ff_cold rose from -4.29 to -6.37 dB on the schematic
with the previous values.

35. Output resistance over the corners and codes
================================================

With the AC termination, the output resistance is set by ten poly strips in
series with 10 pF, with M4's 1/gm and the output conductance of M3 and MP in
parallel. The strips move by -16.6% at ff_cold and +17.3% at ss_hot, nearly
the whole of the 40 to 60 ohm window, and M3's feedback through its Cgd onto
bg lowers Rout by about 10% from code 0 to code 7 at ff_cold. The table below
gives the stab bench's least and greatest Rout over codes and modes on the
schematic (``signoff sim signoff/sopla.toml stab --corner C --schematic``) for
each strip length tried, each with the network values of its time.

==============  =====================  =====================
Strip length    Least, ff_cold (ohm)   Greatest, ss_hot (ohm)
==============  =====================  =====================
9 um            39.11                  57.20
9.4 um          40.18                  58.95
10 um           39.17                  57.77
10.4 um         40.84                  56.43
==============  =====================  =====================

The 10 um row was taken with the load's ground vssl added, which raised
M3's feedback, and the 10.4 um row with M3 at 4.6 mA, whose lower output
resistance the longer strips make up.

36. Noise figure with the terminated buffer
===========================================

With the Req target of 140 ohm, NF at ss_hot came out at 6.29 dB at code 7
and 4.8 GHz on the schematic against 6 dB (``signoff sim signoff/sopla.toml
noise --corner ss_hot --schematic``). The noise contributions of one run of
that deck at 4.8 GHz (``print all`` of the noise analysis) gave M3 37% of the
added output noise, Lg's loss 15%, MP 12%, the termination 9% and M1 7%:
MP's gm of about 20 mS adds a noise current at rfout comparable to the
termination's, and the buffer's driver ran 2.85 mA at ss_hot. M3's current
was raised by 40% (4.6 mA at tt), which took NF to 6.04 dB on the same
values, and the search at the Req target of 100 ohm, which the search keeps
by its own rule, gives 5.59 dB with the gain 0.8 to 1.1 dB higher (the
values drawn to a fixed point, commit 6cdac08). On the capacitance-only
extraction NF at ss_hot is 6.66 dB, and the row stays open.

37. Stability of the extracted core in its package (open)
=========================================================

On the capacitance-only extraction in the package, K falls below 1 at every
corner and code 0 and 1 are worst: mu is 0.05 to 0.12 near 5.3 GHz, where
S21 peaks at about 23 dB above the band and S12 reaches -23 dB, and |S22|
reaches 1.05 near 14 GHz (``signoff run signoff/sopla.toml``, stab bench).
The schematic gives K of 2.30 at worst, and the resistance extraction 2.75 at
ff_cold and 5.7 to 9.3 at the other corners, with mu of 1.23 at least
(``signoff sim build/rc/sopla_rc.toml stab``, the configuration that ``make
rc`` generates). One-off runs of the stab deck at ss_hot, code 0, on the
capacitance-only netlist (edits of the run folder) gave K of 3.0 with every
wiring capacitor removed, 1.5 with the wiring capacitance to vssa removed,
and 3.2 with only the buffer's part of it removed (rfout, bg, vssb, vddb,
the damped node, rt and vg, about 410 fF), while removing the wiring of any
one net, or of the input side, did not help. That extraction joins every
wire's capacitance to the substrate straight onto vssa, whose bond then
carries the buffer's injected current under M1's body; the resistance
extraction puts the substrate's resistance between them. Taking the bonds of
vssa, vssb and vddb to 0.25 nH also gives K of 5.7 on the capacitance-only
netlist. On the resistance extraction K at ff_cold is 1.76 with every ground
bond at 0.6 nH, 1.50 at 0.65 nH and 0.84 at 0.75 nH. The k row and
k_ground_return stay open on the capacitance-only extraction that CI signs
off; the buffer's plates and signal wiring kept off the substrate, and a
lower inductance on the buffer's pins, are the candidates.

===============
SOPLA Datasheet
===============

1. Description
==============

SOPLA is a 3.1 to 4.8 GHz wideband low-noise amplifier IP on SKY130 for the
receiver of an ultra-wideband ranging radio, with a 50 ohm input and output.
It is specified from 1.71 to 1.89 V and from -40 to 85 C. An inductively
source-degenerated cascode (M1 and M2 with Ls) takes the input through a
third-order T network (L1, CT and Lg) and the DC block Cdc. Its shunt-peaked
load (RL, Ld and CL) carries a 3-bit binary trim bank of MIM units on nfet
switches, and a diode-loaded common-source buffer (M3 with the pfet diode M4)
drives rfout. An AC termination of poly strips in series with a MIM sets most
of the buffer's 50 ohm output resistance and takes no DC, and a pfet source
whose gate is held by an RC from rfout carries most of M3's current. The values of both networks come from a tolerance-constrained
search that keeps S11 and the gain inside their bounds with every coil and
capacitor at its +-10% extremes.

The gain is trimmed in production by a 3-bit code that a tester picks from
two matched on-chip square-law detectors, with one calibrated CW source and DC
meters. The RF detector taps rfout through Cdet, and the reference detector
takes DC steps on vcal, which give the square-law constant. A beta multiplier
with start-up biases the stage, the buffer and the detectors, and the serial
register ``sopla_ctrl`` holds the trim code and the detector enable.

The signal path and the blocks around it are shown below.

::

                                              vdd_board                  vddb
                                                  |                   +-------+-------+
                                                 Ld*                  |       |       |
                                                  | ld            M4 diode  MP source RT
                                      vcas       RL                   |   (gate via RF,  |
              tn          gi    g      |          |   d     Cc      bg    |    CG)       CTm
   rfin --L1*--+--Lg*-----Cdc---+--M1--M2---------+---------||---+-----M3---+----------+-- rfout
               |                |   |             |              |     |                  |
               CT               Rg  s             +-- CL        Rbb   vssb               Cdet
               |                |   |             |              |                        |
              vssi             vb1 Ls*            +-- trim bank vbb              RF detector -- det_rf
                                    |                 (1, 2, 4 units)
                                  board                                  vcal
                                                                          |
                                                                reference detector -- det_ref

   grounds  vssi for CT alone, vssa for the stage (the substrate), vssb for the buffer
   bias     beta multiplier with start-up on vdda, gives vb1, vcas, vbb and idet
   serial   sclk, sdi, sle, rst_n -> sopla_ctrl -> trim[2:0], det_en, sdo
   *        lumped coil with a Q of 10, off the drawn core

The subcircuits of the analog top ``sopla_ana`` are listed below.

==========  ===================================================================
Block       Contents
==========  ===================================================================
sopla_lna   M1 and M2 (200/0.15 um), CT, Cdc, Rg, RL in eight strips, CL,
            2 pF of vcas bypass
sopla_trim  seven 88 fF MIM units on 24 um nfet switches (1, 2 and 4 units
            for trim0, trim1 and trim2), plates held at vdd when off
sopla_buf   Cc (2 pF), Rbb, M3 driver (144/0.18 um), M4 pfet diode and MP
            pfet source (20 and 280/0.3 um), MP's gate held by RF and CG,
            AC termination of ten poly strips and 10 pF
sopla_core  sopla_lna, sopla_trim, sopla_buf and 12 pF of damped decoupling
            on each of the stage's and the buffer's supplies
sopla_bias  beta multiplier (K = 4) with a start-up that turns itself off,
            detector current gated by det_en
sopla_det   RF and reference detectors (8/0.5 um) under cascodes, their
            replica, 10 kohm and 200 fF output filters
sopla_coil  coil model, Q of 10 at 4 GHz, noisy series loss
sopla_ana   the core, bias, detectors, four coils and the kit's buf_2 drivers
            of the trim and mode inputs
==========  ===================================================================

The core (``sopla_core``) is drawn and extracted. The coils L1, Lg, Ls and Ld
are lumped models outside the drawn core, and the bias and the detectors are
used as schematics.

2. Pins
=======

The pins of the analog top ``sopla_ana`` are listed below. The trim and mode
pins are driven by the serial register ``sopla_ctrl``, whose own pins (sclk,
sdi, sle, rst_n and sdo) are given in SOPLA Serial Control Register,
section 2.

=========  =========  ===========================================================
Pin        Direction  Function
=========  =========  ===========================================================
rfin       input      RF input, 50 ohm, DC-blocked on chip by Cdc
rfout      output     RF output, 50 ohm, DC level 0.39 to 0.55 V, AC-couple the load
vdda       supply     the stage's supply, bias, detectors and drivers, 1.71 to 1.89 V
vssa       ground     the stage's ground, the only one that taps the substrate
vddb       supply     the buffer's supply, 1.71 to 1.89 V
vssb       ground     the buffer's ground and the output's return
vssi       ground     CT's ground and the input's return, nothing else
vdd_board  board      the board's decoupled supply at Ld's far end
trim0..2   input      trim code, CMOS levels, buffered on chip
det_en     input      test mode when high, detectors and their replica on
vcal       analog     reference detector's gate, open in use, forced by the tester
det_rf     output     RF detector, DC, at VDD in normal mode
det_ref    output     reference detector, DC, at VDD in normal mode
=========  =========  ===========================================================

The coils are placed inside ``sopla_ana``, so none of their nodes is a pin
but Ld's far end (vdd_board), and Ls ends on the board's ground. The
subcircuit's parameters tl1, tlg, tls and tld (1 by default) scale L1, Lg, Ls
and Ld for the passive extremes. The bonds of every supply and ground pin are
given in section 9.

3. Modes
========

The two modes are set by det_en, as listed below.

=======  ======  ==================================  ===========================
Mode     det_en  Detectors and replica               det_rf and det_ref
=======  ======  ==================================  ===========================
normal   low     off, no current                     at VDD
test     high    about 41 uA each at tt              0.28 to 0.47 V below VDD
=======  ======  ==================================  ===========================

The idle levels of det_rf and det_ref come from the detectors' block runs of
the model bench on their schematic, 0.28 V below VDD at ss_cold and 0.47 V at
ss_hot.

After reset the register holds code 4 with det_en low, so the amplifier works
in normal mode before it is programmed. The change of gain between the modes
is given in section 6.

4. Serial Interface and Register Map
====================================

``sopla_ctrl`` holds one 4-bit word, {det_en, trim[2:0]}, and is specified for
an sclk of 200 MHz. A frame consists of four data edges followed by one load
edge, all on the rising edge of sclk. On each data edge sle is low and sdi is
sampled, with det_en sent first and then trim from MSB to LSB. On the fifth
edge sle is high, and the shift register is copied into the holding register
without a shift. The outputs change only on that load edge or on reset, and
rst_n low sets code 4 with det_en low without a clock. A tester changes sdi
and sle on the falling edge of sclk.

A load edge copies the word only when at least four data edges have passed
since the previous load edge or reset, so a tester that raises sle early must
send the whole frame again. sdo carries the last stage of the shift register,
so registers can be chained. The ports are given in SOPLA Serial Control
Register, section 2, the frame in section 3 and the behaviour outside the
frame in section 4.

The bits of the word are listed below.

===  =======  =====  ==========================================================
Bit  Name     Reset  Function
===  =======  =====  ==========================================================
3    det_en   0      test mode when 1, detectors and replica on
2    trim[2]  1      connects four MIM units of the bank to d when 1
1    trim[1]  0      connects two MIM units to d when 1
0    trim[0]  0      connects one MIM unit to d when 1
===  =======  =====  ==========================================================

5. Production Trim
==================

5.1 Procedure
-------------

The tester's procedure is the Python module ``sopla.procedure``. It runs in
test mode on a file of readings in volts, one ``name = value`` per line, and
prints the gain of every code at each test frequency, the chosen code
(``code = N``) and whether the choice is flagged (``flagged = 1``).

::

   python3 -m sopla.procedure FILE

The procedure takes the following steps.

1. det_rf and det_ref must sit at least 0.2 V below VDD, or test mode did not
   take.
2. det_ref is read with vcal open (V0) and with vcal forced to V0 + 30 mV and
   V0 - 30 mV. The even-order coefficient of a quadratic fit over the measured
   steps is the square-law constant K2, which must be positive and within 0.5
   to 2 times its design value.
3. For every code, written over the serial port, det_rf is read with the
   source off and with a tone of available power P_av at 3.3, 4.0 and
   4.6 GHz. The drop dV of det_rf gives the gain as

   G = (2 dV / (K2 alpha^2)) / (100 ohm P_av)

   which equals ``|S21|^2`` into 50 ohm, whatever the input match.
4. The code with the highest least gain whose spread over the three points is
   within the guard is chosen. Codes within the tie margin of that gain go to
   the code nearest 4, then to the lower code. With no code inside the guard,
   the code with the least spread is chosen and flagged.

The band edges (3.1 and 4.8 GHz) are not read, so the guard is kept below the
3 dB flatness limit. The procedure stops with an error when vdd lies outside
1.6 to 2.0 V, when a pin reads more than 50 mV outside 0 V to VDD, when a vcal
step is not 15 to 60 mV in size, or when a drop does not exceed the drop
floor.

The constants of the procedure are listed below. Each comes from its option,
else from the readings file, else from the design values shown. The guard and
the tie margin are given as options only.

===========  ===============  ==========  ===================================
Constant     Option           Value       Meaning
===========  ===============  ==========  ===================================
k2_design    ``--k2-design``  19.2 V/V^2  design square-law constant K2
alpha        ``--alpha``      0.888       coupling Cdet / (Cdet + Cg) of the
                                          RF detector
dv_floor     ``--dv-floor``   0.5 mV      least drop of det_rf accepted
p_av_dbm     ``--p-av-dbm``   -30 dBm     available power of the source
guard        ``--guard-db``   2 dB        largest spread of a chosen code
tie margin   ``--tie-db``     0.05 dB     gain difference counted as a tie
===========  ===============  ==========  ===================================

The readings of the file are listed below. FREQ is one of 3p3g, 4p0g and 4p6g,
and N is a code from 0 to 7.

=================  ===========================================================
Name               Reading
=================  ===========================================================
vdd                supply at the pins
det_rf_idle        det_rf in test mode with the source off
det_ref_idle       det_ref with vcal open
vcal_open          vcal left open (V0)
vcal_plus          vcal forced near V0 + 30 mV, as measured
vcal_minus         vcal forced near V0 - 30 mV, as measured
det_ref_plus       det_ref with vcal at vcal_plus
det_ref_minus      det_ref with vcal at vcal_minus
det_rf_off_FREQ    det_rf with the source off, read once for FREQ
det_rf_cN_FREQ     det_rf at code N with the source on at FREQ
=================  ===========================================================

5.2 Waits
---------

The tone stays on at each frequency while the codes are written. Each reading
of det_rf is the mean over about 4 ns, taken after the waits listed below.

=============================  ================================================
Reading                        Wait
=============================  ================================================
source-off level of det_rf     at least 260 ns after det_en first rises
first code under the tone      200 ns after the tone starts
every later code               100 ns after its frame is loaded
=============================  ================================================

The trim bench reads in the same way, over a whole number of the tone's
periods, with a second window at half of each wait and a second source-off
window 260 ns after the first. The largest change between the two windows is
given in section 6 (trim bench, extracted core).

6. Electrical Characteristics
=============================

The table below gives the minimum, the typical value (tt) and the maximum of
each figure over the four corners with a 50 ohm source and load, which are tt
(1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_cold
(1.89 V, -40 C) with high resistance and capacitance at the slow corners and
low at the fast one, and each figure names the run that made it and whether
it comes from the model, the schematic or the extracted core. Extracted
means the capacitance-only extraction of the core, except in the row of the
drawn core with resistance, on which the core misses 8 dB at ss_cold and
ss_hot. The figures come from ``signoff run`` of both configurations on a
clean clone of commit 6cdac08, with every supply and ground pin bonded as
section 9 gives. On that run the extracted core is not stable (K below 1 at
every corner, SOPLA Design Failures, section 37), so these figures are not
yet guaranteed in a package; the rows that miss are listed in
``signoff/pending``.

.. include:: characteristics.rst

7. Typical Performance
======================

S21 against frequency is shown for every code, from the model at tt with
nominal passives.

.. figure:: sopla_s21_codes.png
   :alt: S21 against frequency for every trim code

   S21 for every code

S11 at code 4 is shown over the 32 extremes of L1, CT, Lg, Ls and Cdc at
+-10%, from the model at every corner.

.. figure:: sopla_s11_extremes.png
   :alt: S11 at code 4 over the passive extremes

   S11 over the passive extremes

The noise figure at code 4 is shown from the extracted core at every corner.

.. figure:: sopla_nf.png
   :alt: Noise figure at code 4

   Noise figure

The Rollett stability factor K is shown from 0.1 to 20 GHz, from the
extracted core at tt and every code in normal mode.

.. figure:: sopla_k.png
   :alt: Rollett stability factor K from 0.1 to 20 GHz

   Stability factor K

The drop of the reference detector against the vcal step is shown from the
schematic at every corner.

.. figure:: sopla_detector.png
   :alt: Reference detector drop against the vcal step

   Detector drop against the vcal step

The drawn core is shown below.

.. figure:: sopla_core_layout.png
   :alt: Layout of the drawn core

   Layout of the core

8. Behavioural Model
====================

``model/sopla.va`` is a small-signal Verilog-A model of the analog top about
its operating point, written with ``ddt`` alone. It holds no DC solution of
the circuit, so d and ld rest at vdda, rfout at vddb and the other nodes at
0 V. Its pins are the chip's supply and ground pins, so it sits in the same
package as the chip. The
model contains:

* the four coils, each with its series loss at 4 GHz and the noise of that
  loss,
* the input network (CT, Cdc and the gate bias) and the degenerated input
  device, with its gate charge, a lagging transconductance and one pole
  through the cascode,
* the load RL with a capacitance and conductance at d that are linear in
  the code, for the trim bank,
* the buffer, whose driver carries a cubic term, with its pfet diode,
* one noise current at d for the devices,
* the supply decoupling and supply current,
* the detectors' square law with K2 and the RF detector's coupling alpha,
  behind their output filters, active when test is 1.

The pins of the model are listed below. The model has no trim or det_en pins,
because the code and the mode are instance parameters.

=========  ==================================================================
Pin        Function
=========  ==================================================================
rfin       RF input
rfout      RF output
vdda vssa  the stage's supply and ground
vddb vssb  the buffer's supply and ground
vssi       CT's ground
board      the board's ground, where Ls ends
vdd_board  the board's supply, where Ld ends
vcal       reference detector's gate
det_rf     RF detector output
det_ref    reference detector output
=========  ==================================================================

The instance parameters are listed below.

=================  =======  =======  =========================================
Parameter          Default  Range    Function
=================  =======  =======  =========================================
code               4        0 to 7   trim code
test               0        0 to 1   test mode, 1 with det_en high
tl1 tlg tls tld    1        above 0  scale of L1, Lg, Ls and Ld
dc_tn              0 F               capacitance added at tn, for CT
dc_dc              0 F               capacitance added across Cdc
dc_d               0 F               capacitance added at d, for CL
=================  =======  =======  =========================================

``make model`` compiles the file with OpenVAF into ``build/model/sopla.osdi``,
which ngspice loads with ``pre_osdi``. The model bench
(``signoff sim signoff/sopla.toml model --corner C``) fits the parameter card
``sopla_fit`` at each corner from block runs. It takes the admittance matrix
of the extracted core at 4 GHz, with every port held by a source, at codes 0
and 7 and fits the input network, the device, the load with its bank and the
buffer element by element. The detectors' idle levels, vcal steps and input
admittance on their schematic give K2 and alpha. Two noise runs of the model
against one of the transistor circuit give the noise current at d, and the
gain compression of the core with its coils at two source amplitudes gives
the buffer's cubic term. The cubic matches the single-tone compression, not
the two-tone intermodulation of the transistor circuit, so the model's IIP3
lies above the circuit's. The bench then checks the fit at code 4 and
compares the model's S21 at 4 GHz with that of the transistor circuit. An
instance of the fitted card is written as follows.

::

   N1 rfin rfout vdda vssa vddb vssb vssi 0 vext vcal det_rf det_ref sopla_fit code=4 test=0

SOPLA Model Records, section 1, gives the trim over the passive spread that
was run on the fitted model of every corner.

9. Application Circuit
======================

SOPLA is used with four off-chip coils, an AC-coupled 50 ohm load and a bond
on every supply and ground pin. The coils are lumped with a Q of 10 at 4 GHz,
and each value is the whole inductance from its pad to its far end, bond and
board trace included; for Ld that is the loop to the board's decoupling,
whose series inductance counts in it. The values come from the search
(``cir/sopla_values.spice``) and are listed below with the search's +-10%
tolerance.

=====  ===========  ==========================  =================================
Coil   Value        From                        To
=====  ===========  ==========================  =================================
L1     2.58 nH      the source (rfin's pad)     tn
Lg     6.20 nH      tn                          gi
Ls     0.378 nH     s                           the board's ground
Ld     1.41 nH      ld                          vdd_board, decoupled on the board
=====  ===========  ==========================  =================================

The bonds that the datasheet's figures were taken with are listed below. A
single bond is 1 nH and 0.1 ohm, two bonds in parallel 0.5 nH and 0.1 ohm.
vssi's bond is part of the input network: the search holds it at 0.5 nH
with +-10%. Ls ends on the board's ground beside the return of the source and
of vssi's bonds, and the stage's load current closes through Ld, the board
and Ls, so no ground bond carries it.

=========  ======  ===================================================  ===========
Pin        Bonds   Carries                                              Largest L
=========  ======  ===================================================  ===========
vssi       2       CT's arm and the input pad's return alone            0.25 nH
vssl       2       CL's and the trim bank's AC return                   open
vssa       2       the stage's ground, the substrate, the bias          open
vssb       2       the buffer's ground and the output's return          open
vdda       1       the bias, the detectors and the drivers, 12 pF       -
vddb       2       the buffer's 2.6 to 4.6 mA, 12 pF                    -
vdd_board  -       Ld's far end, on the board's supply and bulk
                   decoupling
=========  ======  ===================================================  ===========

The largest ground inductance is the least of three limits, each swept at
the worst corners (``make bonds``, SOPLA Bond Sweeps) with every ground bond
of the stage, the load and the buffer at the same inductance: K above 1 from
0.1 to 20 GHz at every code and mode, S11 with the passive extremes at most
-6 dB, and the core's S21 at code 4 at least 8 dB. On the resistance
extraction of commit 6cdac08, K at ff_cold holds with every ground bond up to
0.65 nH (1.50) and fails at 0.75 nH (0.84); on the capacitance-only
extraction, which joins the wiring's substrate capacitance straight onto
vssa, K stays below 1 at every swept inductance (SOPLA Design Failures,
section 37). S11 with the passive extremes misses -6 dB already at 0.5 nH at
ss_cold, so no largest ground inductance is given yet, and two bonds on
every ground pin are required. The input ground's bond holds S11 up to 0.25
nH; at the designed 0.5 nH S11 with the passive extremes is -5.77 dB at
ss_cold.

rfout sits at a DC level of 0.39 to 0.55 V and must be AC-coupled to its load
(100 pF in the benches). Its 50 ohm output resistance is set on chip by the
termination, so no external resistor is needed. The board's supply at Ld's
end reaches rfout through Ld and RL, so it needs its own bulk decoupling
(1 uF or more) beside the RF decoupling at Ld's end. vdda, vddb and
vdd_board take the same supply, 1.71 to 1.89 V.

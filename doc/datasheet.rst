===============
SOPLA Datasheet
===============

1. Description
==============

SOPLA is a 3.1 to 4.8 GHz low-noise amplifier for SKY130 with a 50 ohm input
and output. It is specified from 1.71 to 1.89 V and from -40 to 85 C. Its gain
is trimmed in production by a 3-bit code that a tester picks from two on-chip
square-law detectors, with one calibrated CW source and DC meters. The
measured figures, with the run that made each, are in the README's results
table, from the extracted core where the core is drawn.

2. Pins
=======

The pins of the analog top ``sopla_ana`` are listed below. The trim and mode
pins are driven by the serial register ``sopla_ctrl``, whose own pins and frame
are given in SOPLA Serial Control Register.

=========  =========  ===========================================================
Pin        Direction  Function
=========  =========  ===========================================================
rfin       input      RF input, 50 ohm, DC-blocked on chip by Cdc
rfout      output     RF output, 50 ohm, DC level near 0.75 V, AC-couple the load
vdd        supply     1.71 to 1.89 V
vss        supply     ground, returned to the package by its own bonds
trim0..2   input      trim code, CMOS levels, buffered on chip
det_en     input      test mode when high, detectors and their replica on
vcal       analog     reference detector's gate, open in use, forced by the tester
det_rf     output     RF detector, DC, at VDD in normal mode
det_ref    output     reference detector, DC, at VDD in normal mode
=========  =========  ===========================================================

3. Modes
========

After reset the register holds code 4 with det_en low, so the amplifier works
unprogrammed. In normal mode the detectors draw no current and det_rf and
det_ref sit at VDD. In test mode each detector and the replica draw about
41 uA at tt, and det_rf and det_ref idle 0.28 to 0.47 V below VDD. The gain differs
between the modes by less than 0.02 dB at 4 GHz.

4. Production trim
==================

The tester's procedure is ``sopla.procedure``. It runs in test mode.

1. det_rf and det_ref must sit at least 0.2 V below VDD.
2. det_ref is read with vcal open (V0) and with vcal forced to V0 + 30 mV
   and V0 - 30 mV. The even-order coefficient of a quadratic fit is the
   square-law constant K2, which must be positive and within 0.5 to 2 times
   its design value of 7.5 V/V^2.
3. For every code, written over the serial port, det_rf is read with the
   source off and with a -30 dBm tone at 3.3, 4.0 and 4.6 GHz. The gain is
   G = (2 dV / (K2 alpha^2)) / (100 ohm P_av) with alpha = 0.938.
4. The code with the highest least gain whose spread over the three points
   is within 2 dB is chosen. Ties go to the code nearest 4, then the lower
   code. With no code inside the guard, the least spread is chosen and
   flagged.

The tester must wait at least 260 ns after det_en first rises before it reads
the source-off level. The tone then stays on at each frequency while the
codes are written. The first code is read 200 ns after the tone starts, and
each later code 100 ns after its frame is loaded, each as the mean of det_rf
over about 4 ns. The trim bench reads in the same way, over a whole number of
the tone's periods, with a second window at half of each wait and a second
source-off window 260 ns after the first. The two windows agree within
0.08 dB on the extracted core at every corner (trim bench, ``signoff sim
signoff/sopla.toml trim --corner C``).

================================
SOPLA Serial Control Register
================================

1. Design
=========

The register ``sopla_ctrl`` holds the 3-bit trim code of the load's MIM bank
and the detector enable. It is written in SystemVerilog (``rtl/sopla_ctrl.sv``)
and contains a 4-bit shift register, a 4-bit holding register and a count of
data edges, all clocked by the rising edge of ``sclk``. The outputs ``trim``
and ``det_en`` come from the holding register, so they change only on a load
edge or on reset. Reset loads code 4 with ``det_en`` low, which lets the
amplifier work before it is programmed. The register is specified for an
``sclk`` of 200 MHz.

2. Ports
========

The ports of ``sopla_ctrl`` are listed below.

========= ========= ===== ================================================
Port      Direction Width Function
========= ========= ===== ================================================
sclk      input     1     serial clock, rising edge active
sdi       input     1     serial data
sle       input     1     load enable, high on the load edge
rst_n     input     1     asynchronous reset, active low
sdo       output    1     last stage of the shift register, for a chain
trim      output    3     trim code of the load's MIM bank
det_en    output    1     detector enable (test mode)
========= ========= ===== ================================================

3. Frame
========

A frame consists of four data edges followed by one load edge. The rules of
the frame are given in the following table.

================ ==============================================================
Item             Rule
================ ==============================================================
Word             {det_en, trim[2], trim[1], trim[0]}
Bit order        det_en is sent first, then trim from MSB to LSB
Data edge        rising edge of ``sclk`` with ``sle`` low, samples ``sdi``
Shift direction  towards the first bit sent, which reaches ``sdo`` last
Load edge        the fifth rising edge, with ``sle`` high, copies the shift
                 register into the holding register and does not shift
``sle`` timing   low for the four data edges, raised before the fifth edge
                 and lowered after it
``sdo`` timing   changes after each data edge and holds the first bit of the
                 word after the fourth, so the next register in a chain
                 samples it on the following rising edge
Reset            ``rst_n`` low sets trim to 4 and det_en to 0, clears the
                 shift register and the edge count, without ``sclk``
================ ==============================================================

Note that ``sdi`` and ``sle`` must be stable around the rising edge, so a
tester changes them on the falling edge.

4. Operation Outside the Frame
==============================

A load edge copies the word only when at least four data edges have passed
since the previous load edge or reset. Every load edge clears the count,
whether it loads or not. The cases that the logic testbench drives are listed
below with the behaviour of the RTL.

=============================================== ===============================
Case                                            Behaviour
=============================================== ===============================
``sle`` raised on the fourth edge               no load and no shift, the
                                                outputs keep the previous word
``sle`` held high over the fifth edge as well   no load, the word is lost
one data edge after such an edge, then a load   no load, four fresh data edges
                                                are needed
a second load edge directly after a load        no change
more than four data edges before the load       the last four bits sent are
                                                loaded, as a daisy chain needs
reset in the middle of a word                   outputs go to code 4 at once,
                                                the partial word is dropped
reset after the fourth data edge, before load   outputs stay at code 4, and the
                                                next load edge does nothing
=============================================== ===============================

A tester that raises ``sle`` early must therefore send the whole frame again.

5. Co-simulation in ngspice
===========================

5.1 Subcircuit
--------------

Analog benches run the register as an XSPICE ``d_cosim`` instance under
Icarus Verilog (``simulation="ivlng"``) through the subcircuit
``ctrl_cosim`` in ``benches/ctrl_cosim.spice``. Its ports are
``sclk sdi sle rst_n sdo trim0 trim1 trim2 det_en vdd gnd``. The trim
bench runs it once on the tester's writes alone and drives the circuit's
pins from its recorded outputs, because the register takes nothing back from
the analog circuit.
``make ctrl`` compiles the RTL together with the shell module
``sopla_ctrl_cosim`` (``benches/ctrl_cosim.sv``) into
``build/ctrl/sopla_ctrl.vvp``. The shell gives the instance one input vector
(sclk, sdi, sle, rst_n) and one output vector (sdo, trim[2], trim[1],
trim[0], det_en), in that order.

The bridge settings are given in the following table.

=============== =============== ===============================================
Element         Model           Setting
=============== =============== ===============================================
inputs          adc_bridge      threshold 0.9 V above gnd, 50 ps delays
register        d_cosim         output delay 50 ps
outputs         dac_bridge      0 V and 1.8 V above gnd, 100 ps ramps,
                                0.9 V for an unknown bit
=============== =============== ===============================================

The outputs drive the kit's ``sky130_fd_sc_hd__buf_2`` cells in the analog
top. The dac_bridge model has no output resistance, so the 100 ps ramp alone
shapes the edge.

5.2 Location of the compiled register
-------------------------------------

``make ctrl`` also writes ``build/ctrl/sopla_ctrl_path.spice``, which sets the
string parameter ``ctrl_vvp_file`` to the absolute path of the ``.vvp`` file,
and ``ctrl_cosim.spice`` includes it as
``$ROOT/build/ctrl/sopla_ctrl_path.spice``. Under signoff, ``$ROOT`` is
replaced in the deck text. In a plain ngspice run, ngspice expands ``$ROOT``
in ``.include`` paths from the environment, so the run needs ``ROOT`` set to
the project root, for example ``ROOT=$PWD ngspice -b benches/ctrl_check.sp``.
The same parameter in a ``.param`` line is not expanded, which is why the
path goes through an included file. Decks may be run from any folder.

5.3 Hazards
-----------

The Icarus interface sets every input to 0 before any Verilog process starts.
With the register as the top module, a reset held low from time zero then
gives no falling edge, and the holding register stays unknown. The shell
delays every input by 1 ps so that the edge arrives after the register waits
for it.

A missing or unreadable ``.vvp`` file gives only warnings in ngspice (the
input and output counts read 0), and the outputs stay at 0 V. A bench must
therefore judge the outputs, never the exit code of ngspice alone.

Only one ``ctrl_cosim`` instance can run in a simulation. A second instance
stops with the message that the VVP simulation can not be reused.

6. Verification
===============

6.1 Logic testbench
-------------------

``make logic`` runs ``benches/logic/run.sh``, which builds the self-checking
testbench ``benches/logic/sopla_ctrl_tb.sv`` with ``iverilog -g2012`` and runs
it in ``vvp``. It prints ``failures = N`` and ``unknown_outputs = M`` and
exits non-zero only when the bench cannot be built or run. The bench places
two registers in a daisy chain and checks every word in ascending and
descending order, ``sdo`` after every edge, the cases of section 4 and the
reset. The reset test holds ``rst_n`` low while ``sclk``, ``sdi`` and ``sle``
are unknown, then releases it, and every output bit of both registers that is
x or z at any check from then on is counted in ``unknown_outputs``.

6.2 Co-simulation deck
----------------------

``make ctrl_check`` runs ``benches/ctrl_check.sp`` in ``build/ctrl/check``.
The deck drives the logic pins through 50 ohm with 100 ps edges at an
``sclk`` of 200 MHz, reads the reset code, writes code 5 with ``det_en``
high and then code 2 with ``det_en`` low, and reads every output through a
``buf_2`` cell loaded with 20 fF. It prints ``code_ok = 1`` only when all
three words and ``sdo`` decode correctly and every read lies within 0.2 V of
a rail. The run uses ``num_threads=1`` and the tt models.

6.3 Results
-----------

The figures below come from ``make logic`` and ``make ctrl_check`` on the
current RTL. The CPU time was taken with ``/usr/bin/time`` around one
ngspice run.

==================== ======= ==================================================
Figure               Value   Run
==================== ======= ==================================================
failures             0       make logic
unknown_outputs      0       make logic
code_reset           4       make ctrl_check
code_first           5       make ctrl_check
code_second          2       make ctrl_check
code_ok              1       make ctrl_check
CPU time             5.8 s   ngspice on ctrl_check.sp, of which about 4 s load
                             the kit's models and 1.3 s is the transient
==================== ======= ==================================================

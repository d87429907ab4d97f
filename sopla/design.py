# ----------------------------------------------------------------------------
# design.py  Design constants of the detectors for the procedure
# ----------------------------------------------------------------------------
"""Constants that the tester's procedure takes from the design.

=============  ==========  ===================================================
Constant       Value       Source
=============  ==========  ===================================================
ALPHA          0.888       |v(gr) / v(rfout)| at 4 GHz, AC of the whole
                           circuit, schematic, tt, code 4, test mode
K2_DESIGN      19.2 V/V^2  det bench at tt, schematic, from the vcal steps
DV_FLOOR       0.5 mV      about a tenth of the drop expected at 8 dB of
                           gain, 4.8 mV with this K2 and alpha
P_AV_DBM       -30 dBm     the tester's source
TONE_WAIT      200 ns      first read after the tone starts, trim bench at
                           ss_cold, extracted
CODE_WAIT      100 ns      read after each later code is written with the tone
                           held on, trim bench at ss_hot, extracted
=============  ==========  ===================================================
"""

ALPHA     = 0.888
K2_DESIGN = 19.2     # V/V^2
DV_FLOOR  = 0.5e-3   # V
P_AV_DBM  = -30.0    # dBm
TONE_WAIT = 200e-9   # s
CODE_WAIT = 100e-9   # s

* ----------------------------------------------------------------------------
* sopla_trim.spice  3-bit binary MIM trim bank on node d
* ----------------------------------------------------------------------------
* Each unit is a 20 fF MIM to a plate node p, switched to ground by an nfet.
* A small pfet pulls p to vdd while its switch is off, so the plate never
* floats and the off switch's junction stays reverse biased under the swing.

.subckt sopla_trim d t0 t1 t2 vdd vss
XU0  d t0 vdd vss sopla_trim_unit
XU1  d t1 vdd vss sopla_trim_unit
XU2  d t1 vdd vss sopla_trim_unit
XU3  d t2 vdd vss sopla_trim_unit
XU4  d t2 vdd vss sopla_trim_unit
XU5  d t2 vdd vss sopla_trim_unit
XU6  d t2 vdd vss sopla_trim_unit
.ends sopla_trim

.subckt sopla_trim_unit d t vdd vss
* unit MIM, 3 x 3 um for 20 fF
XC   d   p   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* switch: Ron near 53 ohm at tt, so Ron C w is 0.03 at 4.8 GHz
XMS  p   t   vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* plate hold: minimum pfet, off while the switch conducts
XMH  p   t   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sopla_trim_unit

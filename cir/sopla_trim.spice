* ----------------------------------------------------------------------------
* sopla_trim.spice  3-bit binary MIM trim bank on node d
* ----------------------------------------------------------------------------
* Each unit is an 88 fF MIM to a plate node p, switched to ground by an nfet.
* A small pfet pulls p to vdd while its switch is off, so the plate never
* floats and the off switch's junction stays reverse biased under the swing.
* The switches' sources return on vss, the load's own ground, and their
* bodies sit on vsub, the ground that taps the substrate.

.subckt sopla_trim d t0 t1 t2 vdd vss vsub
XU0  d t0 vdd vss vsub sopla_trim_unit
XU1  d t1 vdd vss vsub sopla_trim_unit
XU2  d t1 vdd vss vsub sopla_trim_unit
XU3  d t2 vdd vss vsub sopla_trim_unit
XU4  d t2 vdd vss vsub sopla_trim_unit
XU5  d t2 vdd vss vsub sopla_trim_unit
XU6  d t2 vdd vss vsub sopla_trim_unit
.ends sopla_trim

.subckt sopla_trim_unit d t vdd vss vsub
* unit MIM, 6.5 x 6.5 um for 88 fF: seven of them swing node d by about a
* third, enough to hold the code off both ends over the corners
XC   d   p   sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* switch: Ron near 27 ohm at tt, so Ron C w is 0.07 at 4.8 GHz
XMS  p   t   vss vsub sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* plate hold: minimum pfet, off while the switch conducts
XMH  p   t   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sopla_trim_unit

* ----------------------------------------------------------------------------
* sopla_buf.spice  Diode-loaded common-source output buffer
* ----------------------------------------------------------------------------

.subckt sopla_buf d rfout vbb vdd vss

* input coupling and bias
* Cc: 2 pF against about 175 fF of M3 input, a 0.7 dB divider
XCC1  d   bg   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCC2  d   bg   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Rbb: 5 kohm, so Rbb Cc is about 10 ns and the tone's rectified shift of bg
* settles inside the tester's wait; it still loads bg 20 times less than M3
XRBB  vbb bg   vss sky130_fd_pr__res_high_po_0p35 l=5

* driver and diode load
* M3: 3.85 mA at 32 uA/um gives gm near 34 mS into 25 ohm (diode and load)
XM3   rfout bg vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* M4: pfet diode sets the output resistance, 48 ohm at tt
XM4   rfout rfout vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

.ends sopla_buf

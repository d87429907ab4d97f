* ----------------------------------------------------------------------------
* sopla_buf.spice  Diode-loaded common-source output buffer
* ----------------------------------------------------------------------------

.subckt sopla_buf d rfout vbb vdd gnd

* input coupling and bias
* Cc: 2 pF against about 150 fF of M3 input, a 0.6 dB divider
XCC1  d   bg   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCC2  d   bg   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Rbb: 24 kohm, so Rbb Cc is 100 ns and the corner lies far below the band
XRBB  vbb bg   gnd sky130_fd_pr__res_high_po_0p35 l=26

* driver and diode load
* M3: 3.5 mA with gm near 35 mS drives 25 ohm (the diode and the 50 ohm load)
XM3   rfout bg gnd gnd sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.1 as=10.2 pd=3.5 ps=4.1
* M4: pfet diode with 1/gm of 50 ohm at 3.5 mA sets the output resistance
XM4   rfout rfout vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=18.1 as=19.6 pd=7.5 ps=8.1

.ends sopla_buf

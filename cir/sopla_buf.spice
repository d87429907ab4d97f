* ----------------------------------------------------------------------------
* sopla_buf.spice  Diode-loaded common-source output buffer
* ----------------------------------------------------------------------------
* vsub is the ground that taps the substrate: M3's body and the poly bodies
* sit on it, while M3's source and the plates return on the buffer's vss.

.subckt sopla_buf d rfout vbb vdd vss vsub

* input coupling and bias
* Cc: 2 pF against about 210 fF of M3 input, a 0.8 dB divider
XCC1  d   bg   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCC2  d   bg   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Rbb: 5 kohm, so Rbb Cc is about 10 ns and the tone's rectified shift of bg
* settles inside the tester's wait; it still loads bg 20 times less than M3
XRBB  vbb bg   vsub sky130_fd_pr__res_high_po_0p35 l=5

* driver
* M3: 0.18 um raises its output resistance to about 0.6 kohm at tt, which
* parallels the termination; 4.6 mA at 32 uA/um at tt
XM3   rfout bg vss vsub sky130_fd_pr__nfet_01v8 w=144 l=0.18 nf=24 ad=20.88 as=22.62 pd=150.96 ps=163.54

* diode load
* M4 and MP share one gate length and Vsg, so M4 takes 1/15 of the current
* and its 1/gm is about 0.6 kohm at tt. MP is a pfet source at RF: its gate
* sits on rfout through RF and is held to vdd by CG above about 5 MHz.
XM4   rfout rfout vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMP   rfout vg   vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=0.3 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7
* RF, CG: 18 kohm and 1.8 pF, 33 ns
XRF   rfout vg   vsub sky130_fd_pr__res_high_po_0p35 l=20
XCG   vg   vdd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* AC termination, about 63 ohm in series with 10 pF, no DC
* The strips move by -17% and +17% over the corners and M3's output
* conductance rises with the code, so their length centres Rout between 40
* ohm at ff_cold, code 7, and 60 ohm at ss_hot, code 0, both of which bind.
* The MIM's reactance is 4 ohm at 4 GHz.
XRT1  rfout rt  vsub sky130_fd_pr__res_high_po_5p73 l=10.4
XRT2  rfout rt  vsub sky130_fd_pr__res_high_po_5p73 l=10.4
XRT3  rfout rt  vsub sky130_fd_pr__res_high_po_5p73 l=10.4
XRT4  rfout rt  vsub sky130_fd_pr__res_high_po_5p73 l=10.4
XRT5  rfout rt  vsub sky130_fd_pr__res_high_po_5p73 l=10.4
XRT6  rfout rt  vsub sky130_fd_pr__res_high_po_5p73 l=10.4
XRT7  rfout rt  vsub sky130_fd_pr__res_high_po_5p73 l=10.4
XRT8  rfout rt  vsub sky130_fd_pr__res_high_po_5p73 l=10.4
XRT9  rfout rt  vsub sky130_fd_pr__res_high_po_5p73 l=10.4
XRT10 rfout rt  vsub sky130_fd_pr__res_high_po_5p73 l=10.4
XCT1  rt   vss  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCT2  rt   vss  sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends sopla_buf

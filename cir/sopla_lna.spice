* ----------------------------------------------------------------------------
* sopla_lna.spice  Source-degenerated cascode input stage and its load
* ----------------------------------------------------------------------------
* Network values (ct, cdc, cl, rl) come from cir/sopla_values.spice. A MIM's
* first terminal is its top plate. vss is the stage's ground, the one that
* taps the substrate; vssi holds CT's bottom plate and nothing else, and vssl
* CL's and the trim bank's returns.

.subckt sopla_lna tn gi g s d ld vb1 vcas vss vssi vssl

* input network capacitors
* CT: shunt arm of the T network, from the search, returned by its own pin
XCT   tn  vssi sky130_fd_pr__cap_mim_m3_1 w={ct_w}  l={ct_l}
* Cdc: DC block, bottom plate on gi to keep its substrate load off the gate
XCDC  g   gi   sky130_fd_pr__cap_mim_m3_1 w={cdc_w} l={cdc_l}
* Rg: 25 kohm gate bias, far above Req so it costs under 0.1 dB of NF
XRG   vb1 g    vss sky130_fd_pr__res_high_po_0p35 l=26

* input device and cascode
* M1: 200 um at 30 uA/um sets fT near 35 GHz and gm near 55 mS at 6 mA;
* 40 fingers of 5 um, contacted at both ends: more, shorter fingers lower
* the gate network but load g with their poly (SOPLA Design Failures, section 25)
XM1   n1  g    s    vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* M2: same size as M1 so the shared diffusion is one strip
XM2   d   vcas n1   vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* vcas bypass, 2 pF keeps the cascode gate still to 20 GHz
XCB1  vcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB2  vcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB3  vcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB4  vcas vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* shunt-peaked load
* RL: eight parallel strips of 5.73 um, so RL can fall to about 20 ohm and
* the load's Q of about 2 lets the bank steer its peak
XRL1  d   ld   vss sky130_fd_pr__res_high_po_5p73 l={rl_l}
XRL2  d   ld   vss sky130_fd_pr__res_high_po_5p73 l={rl_l}
XRL3  d   ld   vss sky130_fd_pr__res_high_po_5p73 l={rl_l}
XRL4  d   ld   vss sky130_fd_pr__res_high_po_5p73 l={rl_l}
XRL5  d   ld   vss sky130_fd_pr__res_high_po_5p73 l={rl_l}
XRL6  d   ld   vss sky130_fd_pr__res_high_po_5p73 l={rl_l}
XRL7  d   ld   vss sky130_fd_pr__res_high_po_5p73 l={rl_l}
XRL8  d   ld   vss sky130_fd_pr__res_high_po_5p73 l={rl_l}
* CL: tunes the peak of the load with Ld, from the search
XCL   d   vssl sky130_fd_pr__cap_mim_m3_1 w={cl_w} l={cl_l}

.ends sopla_lna

* ----------------------------------------------------------------------------
* sopla_det.spice  Matched square-law detectors under cascodes
* ----------------------------------------------------------------------------
* det_rf taps rfout through Cdet; det_ref takes the tester's steps on vcal.
* Both gates sit on the replica's vdb through equal Rb, and both drains are
* held still by cascodes whose gates sit on idet, so the DC steps and the RF
* see one square law.

.subckt sopla_det rfout vcal det_rf det_ref idet vdd vss

* replica stack fed by idet
* MR: a copy of each detector, so vdb sets their current to idet's
XMR   vdb vdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Rc: 9 kohm lifts the cascode gates 0.4 V above vdb, which leaves the
* detectors 0.40 V of drain against a VDSAT of 0.14 V at tt (0.43 against
* 0.11 V at ss_cold) and keeps idet near 1.3 V for the idet mirror at 1.71 V
* and -40 C (operating point of the detk2 deck, 50 uA on idet)
XRC   idet vdb  vss sky130_fd_pr__res_high_po_0p35 l=8.5

* RF detector
* Cdet: 200 fF against about 21 fF of gate (Cgg of MD at tt), so rfout
* sees about 19 fF and the gate takes 0.888 of rfout in test mode.
* Its bottom plate is on gr to keep the plate's substrate load off rfout.
XCD   rfout gr  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Rb: 10 kohm, so Rb (Cdet + Cg) is about 2 ns
XRB1  vdb  gr   vss sky130_fd_pr__res_high_po_0p35 l=9.8
* MD: 8/0.5 um at 41 uA, in moderate inversion, with L of 0.5 um for
* matching. At 4 um, K2 followed the resistors and the mobility and fell to
* 0.48 of its typical value at ss, 85 C, low passives, outside the
* procedure's window; at half the current density it spreads 0.62 to 1.49
* of typical over the corners and crossings (detk2 bench, schematic)
XMD1  n1   gr   vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MC: the detector's size, so its drain sits near vdb + 0.4 V - VGS
XMC1  det_rf idet n1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* drain load 10 kohm with 200 fF, a 2 ns filter
XRD1  vdd  det_rf vss sky130_fd_pr__res_high_po_0p35 l=9.8
XCF1  det_rf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reference detector, a separate copy of the same devices
XRB2  vdb  vcal vss sky130_fd_pr__res_high_po_0p35 l=9.8
XMD2  n2   vcal vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2  det_ref idet n2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRD2  vdd  det_ref vss sky130_fd_pr__res_high_po_0p35 l=9.8
XCF2  det_ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends sopla_det

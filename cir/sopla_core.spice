* ----------------------------------------------------------------------------
* sopla_core.spice  Drawn core: input stage, trim bank, buffer, decoupling
* ----------------------------------------------------------------------------

.subckt sopla_core tn gi g s d ld vb1 vcas vbb rfout t0 t1 t2 vdd vss
XLNA  tn gi g s d ld vb1 vcas vdd vss sopla_lna
XTRIM d t0 t1 t2 vdd vss sopla_trim
XBUF  d rfout vbb vdd vss sopla_buf

* supply decoupling
* 24 pF in all. Half sits behind 16 ohm, which damps the bond wire's
* resonance with the other half near 1.5 GHz.
XCD1  vdd vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCD2  vdd vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCD3  vdd dmp sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCD4  vdd dmp sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XRD1  dmp vss vss sky130_fd_pr__res_high_po_5p73 l=1
XRD2  dmp vss vss sky130_fd_pr__res_high_po_5p73 l=1
XRD3  dmp vss vss sky130_fd_pr__res_high_po_5p73 l=1
XRD4  dmp vss vss sky130_fd_pr__res_high_po_5p73 l=1
XRD5  dmp vss vss sky130_fd_pr__res_high_po_5p73 l=1
XRD6  dmp vss vss sky130_fd_pr__res_high_po_5p73 l=1
XRD7  dmp vss vss sky130_fd_pr__res_high_po_5p73 l=1
XRD8  dmp vss vss sky130_fd_pr__res_high_po_5p73 l=1
.ends sopla_core

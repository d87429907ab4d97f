* ----------------------------------------------------------------------------
* sopla_core.spice  Drawn core: input stage, trim bank, buffer, decoupling
* ----------------------------------------------------------------------------
* Grounds: vssi for CT alone, vssl for the load's CL and trim bank, vssa for
* the stage, vssb for the buffer. Only vssa taps the substrate.

.subckt sopla_core tn gi g s d ld vb1 vcas vbb rfout t0 t1 t2 vdda vssa vddb vssb vssi vssl
XLNA  tn gi g s d ld vb1 vcas vssa vssi vssl sopla_lna
XTRIM d t0 t1 t2 vdda vssl vssa sopla_trim
XBUF  d rfout vbb vddb vssb vssa sopla_buf

* stage decoupling
* 12 pF, half behind 32 ohm, which damps the supply bond's resonance with
* the other half near 2 GHz
XCD1  vdda vssa sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCD2  vdda dmpa sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XRD1  dmpa vssa vssa sky130_fd_pr__res_high_po_5p73 l=1
XRD2  dmpa vssa vssa sky130_fd_pr__res_high_po_5p73 l=1
XRD3  dmpa vssa vssa sky130_fd_pr__res_high_po_5p73 l=1
XRD4  dmpa vssa vssa sky130_fd_pr__res_high_po_5p73 l=1

* buffer decoupling, the same network on the buffer's own pins
XCD3  vddb vssb sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XCD4  vddb dmpb sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XRD5  dmpb vssb vssa sky130_fd_pr__res_high_po_5p73 l=1
XRD6  dmpb vssb vssa sky130_fd_pr__res_high_po_5p73 l=1
XRD7  dmpb vssb vssa sky130_fd_pr__res_high_po_5p73 l=1
XRD8  dmpb vssb vssa sky130_fd_pr__res_high_po_5p73 l=1
.ends sopla_core

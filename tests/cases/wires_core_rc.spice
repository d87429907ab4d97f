* Made-up resistance extraction of sopla_core: the capacitors of
* wires_core.spice spread over pieces NET__PIECE, so that every load keeps
* its total, and small resistor networks on g, s, vssb and vddb whose path
* resistances are known by hand.
.subckt sopla_core tn gi g s d ld vb1 vcas vbb rfout t0 t1 t2 vdda vssa vddb vssb vssi
X0 n1 g__t1 s__1 vssa__body sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 s__2 g__t2 n1 vssa__body sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 rfout__1 xbuf_bg__1 vssb__x vssa__body sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 vssb__y xbuf_bg__2 rfout__2 vssa__body sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 vddb rfout__1 rfout__1 vddb__n sky130_fd_pr__pfet_01v8 w=5 l=0.15
X5 rfout__2 rfout__2 vddb__b vddb__n sky130_fd_pr__pfet_01v8 w=5 l=0.15
X6 d__m1 pa__top sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X7 d__m2 pb sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X8 d__m3 xbuf_bg__1 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X9 d__m1 vssb__c sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X10 g__m gi__m sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Rw0 tn tn__a 0.2
Rw1 g g__a 2
Rw2 g__a g__t1 4
Rw3 g__a g__t2 4
Rw4 s s__1 1
Rw5 s__1 s__2 1
Rw6 vssb vssb__x 3
Rw7 vssb__x vssb__y 0
Rw8 vddb vddb__b 6
Rw9 d d__m1 0.5
Rw10 d__m1 d__m2 0.5
Rw11 d__m2 d__m3 0.5
Rw12 pa__top pa__bottom 1.5e1
Rw13 g g__m 0.1
Cw0 tn__a vssb__c 6f
Cw1 tn vssb 4f
Cw2 g__m gi__m 60f
Cw3 g gi 40f
Cw4 g__a vssb__x 12f
Cw5 g__t1 vssb 8f
Cw6 d__m1 g__t2 2f
Cw7 d__m2 s__1 10f
Cw8 d__m3 s 20f
Cw9 d__m1 vssb__c 25f
Cw10 d vssb 15f
Cw11 d__m3 xbuf_bg__1 80f
Cw12 xbuf_bg__2 vssb 25f
Cw13 s__2 vssb__y 5e-15
Cw14 rfout__1 vddb__b 300a
Cw15 d__m1 pa__top 4f
Cw16 d__m2 pb 6f
Cw17 pa__bottom vssb 7f
Cw18 pb vssb__c 9f
Cw19 pb t1 2f
.ends sopla_core

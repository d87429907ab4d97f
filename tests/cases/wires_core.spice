* Made-up extraction of sopla_core for the wire-load sum: every net of the
* search with round values, so that each total is known by hand. Two trim
* units with plates pa and pb, Cc from d to xbuf_bg, CL from d to vssa.
.subckt sopla_core tn gi g s d ld vb1 vcas vbb rfout t0 t1 t2 vdda vssa vddb vssb vssi
X0 n1 g s vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 d pa sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X2 d pb sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X3 d xbuf_bg sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X4 d vssa sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 tn vssa 10f
Cw1 g gi 100f
Cw2 g vssa 20f
Cw3 d g 2f
Cw4 d s 30f
Cw5 d vssa 40f
Cw6 d xbuf_bg 80f
Cw7 xbuf_bg vssa 25f
Cw8 s vssa 5e-15
Cw9 rfout vdda 300a
Cw10 d pa 4f
Cw11 d pb 6f
Cw12 pa vssa 7f
Cw13 pb vssa 9f
Cw14 pb t1 2f
.ends sopla_core

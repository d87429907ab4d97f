* SOPLA input device, cascode and passive characterisation at 4 GHz
* ----------------------------------------------------------------------------
* device.spice  M1, M1-M2 stack and passive characterisation
* ----------------------------------------------------------------------------
* The corner (models, .temp, .param vdd) comes from corner.spice, the bias
* block from cells.spice and the extracted wiring resistance of M1's source
* path from paths.spice in the run folder, all written by python3 -m sopla.char.

.include corner.spice
.include cells.spice
.include paths.spice

.param vds1      = 0.5
.param vd_stack  = {vdd - 0.25}

* ---------------------------------------------------------------- bias ------
* M1 and M2 take the gate voltages that the bias block gives at this corner,
* copied onto quiet sources so that every port below sees an AC ground.
Vsup   vsup 0  {vdd}
XBIAS  vsup 0  0 vb1 vbc vbb idet sopla_bias
Vgb    gb   0  0.85
Vcb    cb   0  1.5

* Forty 5 um fingers with 0.29 um diffusions give 20 drain and 21 source
* strips. M2's source is M1's drain diffusion, so it is counted once, on M1.
* M1's source sits on the DC drop of its extracted path. The path is bypassed
* by 1 F, so it moves the operating point alone, and the search puts it in
* series with Ls over the band. It stays 1 uohm where there is no wiring,
* since ngspice warns on 0 ohm.
.param r_source_dc = {max(r_path_source, 1e-6)}

* ------------------------------------------------- M1 alone, two drives -----
* a: gate driven, b: drain driven
Vga    ga   gb 0 ac 1
Vda    da   0  {vds1}
Xa     da   ga sa 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
Rsa    sa   0  {r_source_dc}
Csa    sa   0  1

Vgbb   gbb  gb 0
Vdb    db   0  {vds1} ac 1
Xb     db   gbb sb 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
Rsb    sb   0  {r_source_dc}
Csb    sb   0  1

* ------------------------------------ M1-M2 stack, gate, source, drain -----
* Ports g, s and d are driven one at a time. The bulk and the cascode's
* bypass sit on the stage's ground, which returns to AC ground through the
* package's double bond as in the fixture, because its motion feeds back into
* the gate and the source.
.subckt stage_stack d g s cas
X1     x    g    s    u sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
X2     d    casu x    u sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=0 pd=211.6 ps=0
Rcas   cas  casu 100k
XCB1   casu u    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB2   casu u    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB3   casu u    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB4   casu u    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XBOND  u    0    fx_bond l=0.5n
.ends stage_stack

Vgg    gg   gb 0 ac 1
Vsg    sg   0  0
Vdg    dg   0  {vd_stack}
XSg    dg   gg   mg   cb stage_stack
Rsg    sg   mg {r_source_dc}
Csg    sg   mg 1

Vgs    gs   gb 0
Vss    ss   0  0 ac 1
Vds    ds   0  {vd_stack}
XSs    ds   gs   ms   cb stage_stack
Rss    ss   ms {r_source_dc}
Css    ss   ms 1

Vgd    gd   gb 0
Vsd    sd   0  0
Vdd    dd   0  {vd_stack} ac 1
XSd    dd   gd   md   cb stage_stack
Rsd    sd   md {r_source_dc}
Csd    sd   md 1

* ------------------------------------------------------------ passives -----
* MIM squares of 10 and 30 um, res_high_po strips of 10 and 20 um
Vmim10 cm10 0  0 ac 1
Xmim10 cm10 0  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vmim30 cm30 0  0 ac 1
Xmim30 cm30 0  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Vr10   r10  0  0.1
Xr10   r10  0  0 sky130_fd_pr__res_high_po_5p73 l=10
Vr20   r20  0  0.1
Xr20   r20  0  0 sky130_fd_pr__res_high_po_5p73 l=20

.control
set numdgt=10

* gate and cascode bias from the bias block, then M1 alone at the stack's drain voltage
op
let vgs_found  = v(vb1)
let vcas_found = v(vbc)
set vgs = $&vgs_found
set vcas = $&vcas_found
alter Vgb dc = $vgs
alter Vcb dc = $vcas
op
let vx_found = v(xsg.x)
set vds1 = $&vx_found
alter Vda dc = $vds1
alter Vdb dc = $vds1

* operating point
op
let id1      = -i(vda)
let id_stack = -i(vdg)
let vx       = v(xsg.x)
let gm1_op   = @m.xa.msky130_fd_pr__nfet_01v8[gm]
let gds1_op  = @m.xa.msky130_fd_pr__nfet_01v8[gds]
let cgg1_op  = @m.xa.msky130_fd_pr__nfet_01v8[cgg]
let vdsat1   = @m.xsg.x1.msky130_fd_pr__nfet_01v8[vdsat]
let vds1_op  = @m.xsg.x1.msky130_fd_pr__nfet_01v8[vds]
let vdsat2   = @m.xsg.x2.msky130_fd_pr__nfet_01v8[vdsat]
let vds2_op  = @m.xsg.x2.msky130_fd_pr__nfet_01v8[vds]
let gm2_op   = @m.xsg.x2.msky130_fd_pr__nfet_01v8[gm]
let r10      = 0.1 / -i(vr10)
let r20      = 0.1 / -i(vr20)
echo vgs = $vgs
echo vcas = $vcas
print id1 id_stack vx gm1_op gds1_op cgg1_op vdsat1 vds1_op vdsat2 vds2_op gm2_op r10 r20

* admittances at 4 GHz, from the currents into each port
ac lin 1 4e9 4e9
let y_m1_gg = -i(vga)
let y_m1_dg = -i(vda)
let y_m1_gd = -i(vgbb)
let y_m1_dd = -i(vdb)
let y_gg = -i(vgg)
let y_sg = -i(vsg)
let y_dg = -i(vdg)
let y_gs = -i(vgs)
let y_ss = -i(vss)
let y_ds = -i(vds)
let y_gd = -i(vgd)
let y_sd = -i(vsd)
let y_dd = -i(vdd)
let y_mim10 = -i(vmim10)
let y_mim30 = -i(vmim30)
let freq = real(frequency)
print freq
foreach name y_m1_gg y_m1_dg y_m1_gd y_m1_dd y_gg y_sg y_dg y_gs y_ss y_ds y_gd y_sd y_dd y_mim10 y_mim30
  let re_$name = real($name)
  let im_$name = imag($name)
  print re_$name im_$name
end

* stack admittances at the band edges, for their frequency dependence
ac lin 1 3.1e9 3.1e9
foreach port gg sg dg gs ss ds gd sd dd
  let re_lo_y_$port = real(-i(v$port))
  let im_lo_y_$port = imag(-i(v$port))
end
let freq_lo = real(frequency)
print freq_lo
foreach name y_gg y_sg y_dg y_gs y_ss y_ds y_gd y_sd y_dd
  print re_lo_$name im_lo_$name
end

ac lin 1 4.8e9 4.8e9
foreach port gg sg dg gs ss ds gd sd dd
  let re_hi_y_$port = real(-i(v$port))
  let im_hi_y_$port = imag(-i(v$port))
end
let freq_hi = real(frequency)
print freq_hi
foreach name y_gg y_sg y_dg y_gs y_ss y_ds y_gd y_sd y_dd
  print re_hi_$name im_hi_$name
end
.endc

.end

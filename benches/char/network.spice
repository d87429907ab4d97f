* SOPLA input and load networks on transistors at one corner
* ----------------------------------------------------------------------------
* network.spice  Search result on transistors, and one RL strip
* ----------------------------------------------------------------------------
* corner.spice, values.spice (network values, bias, wiring and the wiring
* resistance of the gate, source, supply and ground paths), cells.spice (the
* trim bank, the buffer and the fixture) and supply.spice (the stage's and
* the buffer's decoupling) come from the run folder, written by python3 -m
* sopla.search. The bank sits at code 4 and the buffer drives the 50 ohm
* load through the fixture's pad and coupling. The pins take the fixture's
* bonds, and the stage's devices return on node 0.

.include corner.spice
.include values.spice
.include cells.spice

.subckt net_coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*coil_f0*l/coil_q}
.ends net_coil

* ------------------------------------------------------------ input ------
Vs     src  0    dc 0 ac 2
Rs     src  rfin 50
Cpad   rfin vssi {c_pad}
XL1    rfin tn   net_coil l={l1}
XCT    tn   vssi sky130_fd_pr__cap_mim_m3_1 w={ct_w} l={ct_l}
XBI    vssi 0    fx_bond l=0.5n
Ctn    tn   0    {c_wire_tn}
XLG    tn   gi   net_coil l={lg}
XCDC   gi   g    sky130_fd_pr__cap_mim_m3_1 w={cdc_w} l={cdc_l}
Cgi    gi   0    {c_bottom_gi}
Rg     g    vb1  {r_gate}
Vb1    vb1  0    {vgs_bias}
Cg     g    0    {c_wire_g}
* gate path to M1, 1 uohm where there is no wiring, since ngspice warns on 0 ohm
Rpg    g    gm   {max(r_path_gate, 1e-6)}

* ------------------------------------------------------ stage ------------
* M2's source is M1's drain diffusion, so it is counted once, on M1.
* Their bulk and the cascode's bypass sit on vssa, as in the core.
XM1    x    gm   s    vssa sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM2    d    vcas x    vssa sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=0 pd=211.6 ps=0
Vcas   vcb  0    {vcas_bias}
Rcas   vcb  vcas 100k
XCB1   vcas vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB2   vcas vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB3   vcas vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCB4   vcas vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Rps    s    sl   {max(r_path_source, 1e-6)}
XLS    sl   0    net_coil l={ls}
Cs     s    0    {c_wire_s}

* ------------------------------------------------------------- load ------
* d's wiring, the trim bank at code 4 and the buffer into its load behind its
* supply and ground paths
Cd     d    0    {c_wire_d}
Vt0    t0   0    0
Vt1    t1   0    0
Vt2    t2   0    {vdd}
XBANK  d    t0   t1   t2   vdda vssl 0 sopla_trim
XBUF   d    rfout vbb bvdd bvss 0 sopla_buf
Rpv    vddb bvdd {max(r_path_supply, 1e-6)}
Rpn    bvss vssb {max(r_path_ground, 1e-6)}
Vbb    vbb  0    {vbb_bias}
XPOUT  rfout vssb fx_pad
XCPL   rfout rfo fx_couple
RLOAD  rfo  0    50
XCL    d    vssl sky130_fd_pr__cap_mim_m3_1 w={cl_w} l={cl_l}
XR1    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR2    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR3    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR4    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR5    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR6    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR7    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR8    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XLD    ld   vsup net_coil l={ld}

* the stage's and the buffer's pins, decoupled as in the core and bonded
.include supply.spice
XBVA   vsup vdda fx_bond l=1n
XBVB   vsup vddb fx_bond l=0.5n
XBSA   vssa 0    fx_bond l=0.5n
XBSB   vssb 0    fx_bond l=0.5n
XBSL   vssl 0    fx_bond l=0.5n
Vdd    vsup 0    {vdd}

* ------------------------------------------------------- one strip -------
Vr     r    0    0.1
Xr     r    0    0 sky130_fd_pr__res_high_po_5p73 l={rl_l}

.control
set numdgt=10
op
let r_strip = 0.1 / -i(vr)
let i_supply = -i(vdd)
print r_strip i_supply

* incident wave of 1 V, so S11 is v(rfin) - 1 and the gain 2 vd / vs is v(d)
set width=200
ac lin 11 3.1e9 4.8e9
let s11 = db(v(rfin) - 1)
let gain = db(v(d))
let s21 = db(v(rfo))
print s11 gain s21
.endc

.end

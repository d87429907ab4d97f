* SOPLA input and load networks on transistors at one corner
* ----------------------------------------------------------------------------
* network.spice  Search result on transistors, and one RL strip
* ----------------------------------------------------------------------------
* corner.spice and values.spice (network values, bias and fixed loads) come
* from the run folder, written by python3 -m sopla.search.

.include corner.spice
.include values.spice

.subckt net_coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*coil_f0*l/coil_q}
.ends net_coil

* ------------------------------------------------------------ input ------
Vs     src  0    dc 0 ac 2
Rs     src  rfin 50
Cpad   rfin 0    {c_pad}
XL1    rfin tn   net_coil l={l1}
XCT    tn   0    sky130_fd_pr__cap_mim_m3_1 w={ct_w} l={ct_l}
Ctn    tn   0    {c_wire_tn}
XLG    tn   gi   net_coil l={lg}
XCDC   gi   g    sky130_fd_pr__cap_mim_m3_1 w={cdc_w} l={cdc_l}
Cgi    gi   0    {c_bottom_gi}
Rg     g    vb1  {r_gate}
Vb1    vb1  0    {vgs_bias}
Cg     g    0    {c_wire_g}

* ------------------------------------------------------ stage ------------
* M2's source is M1's drain diffusion, so it is counted once, on M1.
XM1    x    g    s    0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM2    d    vcas x    0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=0 pd=211.6 ps=0
Vcas   vcas 0    {vcas_bias}
XLS    s    0    net_coil l={ls}
Cs     s    0    {c_wire_s}

* ------------------------------------------------------------- load ------
* buffer input, wiring and the trim bank at its reset code as fixed capacitors
Cd     d    0    {c_wire_d + c_buffer + c_trim_off}
XT1    d    0    sky130_fd_pr__cap_mim_m3_1 w={trim_side} l={trim_side}
XT2    d    0    sky130_fd_pr__cap_mim_m3_1 w={trim_side} l={trim_side}
XT3    d    0    sky130_fd_pr__cap_mim_m3_1 w={trim_side} l={trim_side}
XT4    d    0    sky130_fd_pr__cap_mim_m3_1 w={trim_side} l={trim_side}
XCL    d    0    sky130_fd_pr__cap_mim_m3_1 w={cl_w} l={cl_l}
XR1    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR2    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR3    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR4    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR5    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR6    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR7    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XR8    d    ld   0 sky130_fd_pr__res_high_po_5p73 l={rl_l}
XLD    ld   vdd  net_coil l={ld}
Vdd    vdd  0    {vdd}

* ------------------------------------------------------- one strip -------
Vr     r    0    0.1
Xr     r    0    0 sky130_fd_pr__res_high_po_5p73 l={rl_l}

.control
set numdgt=10
op
let r_strip = 0.1 / -i(vr)
let id_stage = -i(vdd)
print r_strip id_stage

* incident wave of 1 V, so S11 is v(rfin) - 1 and the gain 2 vd / vs is v(d)
ac lin 11 3.1e9 4.8e9
let s11 = db(v(rfin) - 1)
let gain = db(v(d))
print s11 gain
.endc

.end

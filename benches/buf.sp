buf bench
* ----------------------------------------------------------------------------
* buf.sp  Output buffer alone with its bias and the fixture load
* ----------------------------------------------------------------------------
* Node d is driven by an ideal source at its DC level in the circuit. Input
* capacitance comes from the source's current at 4 GHz. The buffer is its own
* schematic here, because the sign-off simulates it inside the drawn core.
.include dut.spice
.include ../cir/sopla_buf.spice

Vsup  vext 0 {vdd}
XBOND vext vdd fx_bond
Ven   en 0 0
XBIAS vdd 0 en vb1 vcas vbb idet sopla_bias
Vd    d 0 dc 1.6 ac 1
XBUF  d rfout vbb vdd 0 sopla_buf
XPOUT rfout 0 fx_pad
XCPL  rfout rfo fx_couple
RLOAD rfo 0 50

.control
set num_threads=1
op
let vrf = v(rfout)
let margin = (v(rfout) - @m.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat])*1000
let ibuf = @m.xbuf.xm3.msky130_fd_pr__nfet_01v8[id]*1000
echo "rfout_dc_v = $&vrf"
echo "ibuf_ma = $&ibuf"
echo "vds_margin_m3_mv = $&margin"
ac lin 1 4e9 4e9
let gain = db(v(rfo)/v(d))
let cin = -imag(i(vd))/(2*pi*4e9)*1e15
echo "buf_gain_db = $&gain"
echo "buf_cin_ff = $&cin"
.endc
.end

buf bench
* ----------------------------------------------------------------------------
* buf.sp  Output buffer alone with its bias and the fixture load
* ----------------------------------------------------------------------------
* Node d is driven by an ideal source at its DC level in the circuit. Input
* capacitance comes from the source's current at 4 GHz. The buffer is its own
* schematic here, because the sign-off simulates it inside the drawn core.
* Rout comes from the stab bench, because vddb has no decoupling here.
.include dut.spice
.include ../cir/sopla_buf.spice

Vsup  vext 0 {vdd}
XPKG  vext vdda vssa vddb vssb vssi vssl fx_package
Ven   en 0 0
XBIAS vdda vssa en vb1 vcas vbb idet sopla_bias
Vd    d vssa dc 1.6 ac 1
XBUF  d rfout vbb vddb vssb vssa sopla_buf
XPOUT rfout vssb fx_pad
XCPL  rfout rfo fx_couple
RLOAD rfo 0 50

.control
set num_threads=1
op
let vrf = v(rfout) - v(vssb)
let margin = (v(rfout) - v(vssb) - @m.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat])*1000
let ibuf = @m.xbuf.xm3.msky130_fd_pr__nfet_01v8[id]*1000
let idiode = @m.xbuf.xm4.msky130_fd_pr__pfet_01v8[id]*1000
let isource = @m.xbuf.xmp.msky130_fd_pr__pfet_01v8[id]*1000
let vsg = v(vddb) - v(rfout)
echo "rfout_dc_v = $&vrf"
echo "ibuf_ma = $&ibuf"
echo "idiode_ma = $&idiode"
echo "isource_ma = $&isource"
echo "vsg_m4_v = $&vsg"
echo "vds_margin_m3_mv = $&margin"
ac lin 1 4e9 4e9
let gain = db(v(rfo)/(v(d) - v(vssa)))
let cin = -imag(i(vd))/(2*pi*4e9)*1e15
echo "buf_gain_db = $&gain"
echo "buf_cin_ff = $&cin"
.endc
.end

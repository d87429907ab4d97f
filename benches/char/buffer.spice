* SOPLA output buffer from node d to the 50 ohm load, over the band
* ----------------------------------------------------------------------------
* buffer.spice  Buffer input admittance and gain for the search
* ----------------------------------------------------------------------------
* The corner comes from corner.spice and the bias block, buffer and fixture
* from cells.spice in the run folder, both written by python3 -m sopla.char.
* The search takes Cc and the wiring of bg out of these figures and puts back
* its own, so it reads the admittance at d, the divider onto bg, the gain
* from bg to the load and the current that the buffer draws from its supply.

.include corner.spice
.include cells.spice

* ---------------------------------------------------------------- bias ------
* vbb as the bias block gives it, copied onto a quiet source
Vsup   vsup 0  {vdd}
XBIAS  vsup 0  0 vb1 vbc vbb idet sopla_bias
Vbq    vbq  0  0

* ------------------------------------------------------------ buffer -------
* node d driven at the supply, its DC level behind Cc making no difference
Vd     d    0  {vdd} ac 1
XBUF   d rfout vbq vsup 0 sopla_buf
XPOUT  rfout 0 fx_pad
XCPL   rfout rfo fx_couple
RLOAD  rfo  0  50

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
op
let vbb_found = v(vbb)
set vbb = $&vbb_found
alter Vbq dc = $vbb
op
let isup = -i(vsup)
echo "vbb = $vbb"
print isup
ac lin 18 3.1e9 4.8e9
let y_in = -i(vd)
let a_bg = v(xbuf.bg)
let a_out = v(rfo) / v(xbuf.bg)
let a_vdd = -i(vsup)
wrdata buffer.dat y_in a_bg a_out a_vdd
.endc

.end

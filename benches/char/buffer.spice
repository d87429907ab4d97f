* SOPLA output buffer from node d to the 50 ohm load, over the band
* ----------------------------------------------------------------------------
* buffer.spice  Buffer input admittance and gain for the search
* ----------------------------------------------------------------------------
* The corner comes from corner.spice, the bias block, buffer and fixture from
* cells.spice, the buffer's decoupling from decoupling.spice and the extracted
* wiring resistance of the buffer's supply and ground paths from paths.spice
* in the run folder, all written by python3 -m sopla.char. The search takes Cc and the wiring of bg out of these figures
* and puts back its own, so it reads the admittance at d, the divider onto
* bg, the gain from bg to the load and the current that the buffer draws
* from its supply. The run is made with the paths for the drawn core, then
* without them for the schematic.

.include corner.spice
.include cells.spice
.include paths.spice

.param wired = 1

* ---------------------------------------------------------------- bias ------
* vbb as the bias block gives it, copied onto a quiet source
Vsup   vsup 0  {vdd}
XBIAS  vsup 0  0 vb1 vbc vbb idet sopla_bias
Vbq    vbq  0  0

* ------------------------------------------------------------ buffer -------
* node d driven at the supply, its DC level behind Cc making no difference.
* The buffer's pins take their bonds and its decoupling (decoupling.spice),
* and its wiring paths lie between the pins and the devices. The paths stay
* 1 uohm without wiring, since ngspice warns on a 0 ohm resistor.
Vd     d    0  {vdd} ac 1
XBVD   vsup vddb fx_bond l=0.5n
XBVS   vssb 0    fx_bond l=0.5n
Vsub   vssa 0  0
.include decoupling.spice
Rsup   vddb bvdd {max(wired * r_path_supply, 1e-6)}
Rgnd   bvss vssb {max(wired * r_path_ground, 1e-6)}
XBUF   d rfout vbq bvdd bvss 0 sopla_buf
XPOUT  rfout vssb fx_pad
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

* the schematic, without the paths
alterparam wired = 0
reset
alter Vbq dc = $vbb
ac lin 18 3.1e9 4.8e9
let y_in = -i(vd)
let a_bg = v(xbuf.bg)
let a_out = v(rfo) / v(xbuf.bg)
let a_vdd = -i(vsup)
wrdata buffer_schematic.dat y_in a_bg a_out a_vdd
.endc

.end

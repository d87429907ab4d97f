core bench
* ----------------------------------------------------------------------------
* core.sp  S21 of the drawn core at code 4, normal mode
* ----------------------------------------------------------------------------
* The core with its coils as the analog top places them, the bias schematic
* and the fixture. The detector current output is parked on 1 Mohm, because
* the detectors are not part of this bench.
.include ../cir/sopla_values.spice
.include ../cir/sopla_coil.spice
.include ../cir/sopla_lna.spice
.include ../cir/sopla_trim.spice
.include ../cir/sopla_buf.spice
.include ../cir/sopla_core.spice
.include ../cir/sopla_bias.spice
.include fixture.spice

* supply and ports
* lgnd_sweep, where set, moves the ground bonds for the bond sweeps
.param lgnd_sweep=0
.param lgnd={lgnd_sweep > 0 ? lgnd_sweep : 0.5n}
Vsup  vext 0 {vdd}
XPKG  vext vdda vssa vddb vssb vssi vssl fx_package lgnd={lgnd}
VIN   rfsrc 0 dc 0 ac 1 portnum 1 z0 50
XPIN  rfsrc vssi fx_pad
XPOUT rfout vssb fx_pad
XCPL  rfout rfo fx_couple
VOUT  rfo 0 dc 0 ac 0 portnum 2 z0 50

* code 4 on static gate levels, detectors off
Vt0   t0 0 0
Vt1   t1 0 0
Vt2   t2 0 {vdd}
Ven   en 0 0

XCORE tn gi g s d ld vb1 vcas vbb rfout t0 t1 t2 vdda vssa vddb vssb vssi vssl sopla_core
XBIAS vdda vssa en vb1 vcas vbb idet sopla_bias
RDET  idet vssa 1meg

* coils, off the drawn core
XL1   rfsrc tn  sopla_coil l={l1}
XLG   tn    gi  sopla_coil l={lg}
XLS   s     0   sopla_coil l={ls}
XLD   ld    vext sopla_coil l={ld}

.control
set num_threads=1
op
sp lin 35 3.1e9 4.8e9
let s21 = db(s_2_1)
let worst = vecmin(s21)
let best = vecmax(s21)
echo "s21_min_db = $&worst"
echo "s21_max_db = $&best"
.endc
.end

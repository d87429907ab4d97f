detk2 bench
* ----------------------------------------------------------------------------
* detk2.sp  Square law of the detectors at DC and at 4 GHz
* ----------------------------------------------------------------------------
* sopla_det alone on the stage's pins, fed 50 uA on idet. K2 from the vcal steps of the reference
* detector is compared with K2 of the RF detector under a 4 GHz tone that
* puts about 30 mV on its gate through Cdet. The tone's gate amplitude comes
* from the AC ratio v(gr)/v(rfout) of the same deck.
.include dut.spice

.param vrf=0.032 fin=4e9 ton=10n

Vsup  vext 0 {vdd}
XPKG  vext vdda vssa vddb vssb vssi vssl fx_package
Iidet vdda idet 50u
VRF   rfsrc 0 dc 0.75 ac 1 sin(0.75 {vrf} {fin} {ton})
RRF   rfsrc rfout 1
VFRC  frc 0 0
RFRC  frc vcal 1e12
XDET  rfout vcal det_rf det_ref idet vdda vssa sopla_det

.control
set num_threads=1
op
let v0 = v(vcal)
let d0 = v(det_ref)
set vopen = $&v0
echo "vdd = $&v(vdda)" > readings.txt
echo "vcal_open = $&v0" >> readings.txt
echo "det_ref_idle = $&d0" >> readings.txt
alter rfrc = 1
alter vfrc dc = $vopen + 0.03
op
let vp = v(vcal)
let dp = v(det_ref)
echo "vcal_plus = $&vp" >> readings.txt
echo "det_ref_plus = $&dp" >> readings.txt
alter vfrc dc = $vopen - 0.03
op
let vm = v(vcal)
let dm = v(det_ref)
echo "vcal_minus = $&vm" >> readings.txt
echo "det_ref_minus = $&dm" >> readings.txt
alter rfrc = 1e12

ac lin 1 4e9 4e9
let ratio = mag((v(xdet.gr) - v(vssa))/v(rfout))
echo "alpha = $&ratio" >> readings.txt
destroy all

tran 12.5p 70n 0 12.5p
meas tran off avg v(det_rf) from=5n to=9n
meas tran on avg v(det_rf) from=64n to=70n
echo "det_rf_idle = $&off" >> readings.txt
echo "det_rf_on = $&on" >> readings.txt
echo "vrf = 0.032" >> readings.txt
.endc
.end

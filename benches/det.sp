det bench
* ----------------------------------------------------------------------------
* det.sp  Detector-derived gain against AC S21 at 4 GHz, code 4
* ----------------------------------------------------------------------------
* Test mode with static logic levels. The tester's steps on vcal are DC
* operating points, the -30 dBm tone is a transient read 100 ns and 200 ns
* after it starts (the tester's first wait and half of it), and S21 comes
* from .sp in the same deck.
.include dut.spice

.param pav=1e-6 fin=4e9 ton=20n

Vsup  vext 0 {vdd}
XPKG  vext vdda vssa vddb vssb vssi vssl fx_package
VIN   rfsrc 0 dc 0 ac 1 sin(0 {2*sqrt(100*pav)} {fin} {ton}) portnum 1 z0 50
XPIN  rfsrc vssi fx_pad
XPOUT rfout vssb fx_pad
XCPL  rfout rfo fx_couple
VOUT  rfo 0 dc 0 ac 0 portnum 2 z0 50

* code 4, test mode
Vt0   t0 0 0
Vt1   t1 0 0
Vt2   t2 0 {vdd}
Ven   en 0 {vdd}

* tester's force on vcal, open until switched in
VFRC  frc 0 0
RFRC  frc vcal 1e12

XDUT  rfsrc rfout vdda vssa vddb vssb vssi vssl vext t0 t1 t2 en vcal det_rf det_ref sopla_ana

.control
set num_threads=1

* square-law steps on det_ref
op
let vs = v(vext)
set vsup = $&vs
let v0 = v(vcal)
let d0 = v(det_ref)
set vopen = $&v0
set dref0 = $&d0
alter rfrc = 1
alter vfrc dc = $vopen + 0.03
op
let vp = v(vcal)
let dp = v(det_ref)
set vplus = $&vp
set drefp = $&dp
alter vfrc dc = $vopen - 0.03
op
let vm = v(vcal)
let dm = v(det_ref)
set vminus = $&vm
set drefm = $&dm
alter rfrc = 1e12
alter vfrc dc = 0

* gain at 4 GHz by AC
sp lin 1 4e9 4e9
let s21 = db(s_2_1)
set s21db = $&s21
destroy all

* tone from the port source, whose 50 ohm stays in series, on at ton
tran 12.5p 220n 0 12.5p
meas tran off avg v(det_rf) from=14n to=19n
meas tran on100 avg v(det_rf) from=116n to=120n
meas tran on200 avg v(det_rf) from=216n to=220n
meas tran a100 avg v(det_rf) from=112n to=116n
meas tran a200 avg v(det_rf) from=212n to=216n
let slope100 = (on100-a100)/4n*1e-6
let slope200 = (on200-a200)/4n*1e-6
echo "slope of det_rf at the end of 100 ns: $&slope100 V/us, of 200 ns: $&slope200 V/us"
echo "vdd = $vsup" > readings.txt
echo "vcal_open = $vopen" >> readings.txt
echo "vcal_plus = $vplus" >> readings.txt
echo "vcal_minus = $vminus" >> readings.txt
echo "det_ref_idle = $dref0" >> readings.txt
echo "det_ref_plus = $drefp" >> readings.txt
echo "det_ref_minus = $drefm" >> readings.txt
echo "det_rf_idle = $&off" >> readings.txt
echo "det_rf_on_100ns = $&on100" >> readings.txt
echo "det_rf_on_200ns = $&on200" >> readings.txt
echo "s21_ac_db = $s21db" >> readings.txt
echo "pav_w = 1e-6" >> readings.txt
echo "s21_ac_db = $s21db"
.endc
.end

startup bench
* ----------------------------------------------------------------------------
* startup.sp  Bias start-up after 1 us and 100 us supply ramps
* ----------------------------------------------------------------------------
* The reference is the operating point with the supply up, the one the gain
* rows use. settle is counted from the end of the ramp until the M1 and M3
* currents stay within 5% of it. M1's current is read in Ld, and M3's in the
* buffer's supply bond. A current still outside at the end of the run prints
* settle_us = 1000, so a bias that never starts fails.
.include dut.spice

.param tramp=1u

Vsup  vext 0 dc {vdd} pwl(0 0 {tramp} {vdd})
XPKG  vext vdda vssa vddb vssb vssi vssl fx_package
RIN   rfin 0 50
XPIN  rfin vssi fx_pad
XPOUT rfout vssb fx_pad
XCPL  rfout rfo fx_couple
RLOAD rfo 0 50

* code 4, normal mode: the trim2 pin follows the supply
XLT2  vext t2 fx_logic
Vt0   t0 0 0
Vt1   t1 0 0
Ven   en 0 0

XDUT  rfin rfout vdda vssa vddb vssb vssi vssl vext t0 t1 t2 en vcal det_rf det_ref sopla_ana

* core current through Ld, buffer current through its supply bond
.save l.xdut.xld.l1#branch
.save l.xpkg.xvdb.lb#branch
.save @m.xdut.xbias.xpa.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1

* reference operating point, supply up
op
let icore = -l.xdut.xld.l1#branch
let ibuf  = l.xpkg.xvdb.lb#branch
set icore_op = $&icore
set ibuf_op = $&ibuf
let icore_op_ma = icore*1e3
let ibuf_op_ma = ibuf*1e3
echo "icore_op_ma = $&icore_op_ma"
echo "ibuf_op_ma = $&ibuf_op_ma"
set worst = 0

foreach ramp 1 100
  alterparam tramp = {$ramp}u
  reset
  set tr = {$ramp}e-6
  let tstop = $tr + 20e-6
  tran 10n $&tstop 0 20n uic
  let icore = -l.xdut.xld.l1#branch
  let ibuf  = l.xpkg.xvdb.lb#branch
  let iref  = abs(@m.xdut.xbias.xpa.msky130_fd_pr__pfet_01v8[id])
  let bad = ((abs(icore-$icore_op) gt 0.05*abs($icore_op)) + (abs(ibuf-$ibuf_op) gt 0.05*abs($ibuf_op))) gt 0
  let late = bad * (time gt $tr)
  let tlast = vecmax(late*time)
  let nlast = length(time) - 1
  let endbad = late[nlast]
  let settle = (tlast gt $tr)*(tlast - $tr)*1e6
  if endbad > 0
    let settle = 1000
  end
  let ic_end = icore[nlast]*1e3
  let ib_end = ibuf[nlast]*1e3
  let ir_end = iref[nlast]*1e6
  echo "ramp $ramp us: settle $&settle us, core $&ic_end mA, buffer $&ib_end mA, reference $&ir_end uA at the end"
  if settle > $worst
    set worst = $&settle
  end
  destroy all
end
echo "settle_us = $worst"
.endc
.end

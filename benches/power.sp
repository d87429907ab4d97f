power bench
* ----------------------------------------------------------------------------
* power.sp  Supply power at code 4 with the detectors on
* ----------------------------------------------------------------------------
* The register is reset, then takes code 4 with det_en high over the serial
* port (sopla.procedure.frame_waveforms at 200 MHz). Power is the mean of the
* external supply's current from 150 to 200 ns, with no tone. p_mw is printed
* only once det_en and trim2 read high.
.include dut.spice
.include ctrl_cosim.spice

Vsup  vext 0 {vdd}
XPKG  vext vdda vssa vddb vssb vssi vssl fx_package
RIN   rfin 0 50
XPIN  rfin vssi fx_pad
XPOUT rfout vssb fx_pad
XCPL  rfout rfo fx_couple
RLOAD rfo 0 50

* logic pins through 50 ohm
Vsclk sclk_src 0 pwl(0 0 1.245e-08 0 1.255e-08 1.8 1.495e-08 1.8 1.505e-08 0 1.745e-08 0
+ 1.755e-08 1.8 1.995e-08 1.8 2.005e-08 0 2.245e-08 0 2.255e-08 1.8 2.495e-08 1.8 2.505e-08 0
+ 2.745e-08 0 2.755e-08 1.8 2.995e-08 1.8 3.005e-08 0 3.245e-08 0 3.255e-08 1.8 3.495e-08 1.8
+ 3.505e-08 0)
Vsdi  sdi_src 0 pwl(0 0 9.95e-09 0 1.005e-08 1.8 1.995e-08 1.8 2.005e-08 0)
Vsle  sle_src 0 pwl(0 0 2.995e-08 0 3.005e-08 1.8 3.495e-08 1.8 3.505e-08 0)
Vrst  rst_src 0 pwl(0 0 3n 0 3.1n 1.8)
XLCK  sclk_src sclk fx_logic
XLDI  sdi_src sdi fx_logic
XLLE  sle_src sle fx_logic
XLRS  rst_src rst_n fx_logic

XCTRL sclk sdi sle rst_n sdo trim0 trim1 trim2 det_en vdda vssa ctrl_cosim
XDUT  rfin rfout vdda vssa vddb vssb vssi vssl vext trim0 trim1 trim2 det_en vcal det_rf det_ref sopla_ana

.control
set num_threads=1
save i(Vsup) v(vext) v(det_en) v(trim2) v(det_rf)
tran 50p 200n
meas tran isup avg i(Vsup) from=150n to=200n
meas tran det_en_level find v(det_en) at=200n
meas tran trim2_level find v(trim2) at=200n
meas tran vsup avg v(vext) from=150n to=200n
let p = -isup*vsup*1e3

* no figure unless the write took, so a dead register can't pass
if (det_en_level > 0.9) and (trim2_level > 0.9)
  echo "p_mw = $&p"
else
  echo "the register did not take code 4 with det_en high"
end
.endc
.end

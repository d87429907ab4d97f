noise bench
* ----------------------------------------------------------------------------
* noise.sp  Noise figure at codes 0, 4, 7 from .noise
* ----------------------------------------------------------------------------
* Source and load resistors are noiseless, so inoise holds the circuit's own
* noise and benches/noise_post.py adds the source's at 290 K. Sparse solver,
* because KLU breaks .noise.
.include dut.spice

.param code=4
.option sparse

Vsup  vext 0 {vdd}
XPKG  vext vdda vssa vddb vssb vssi vssl fx_package
VIN   src 0 dc 0 ac 1
RSRC  src rfin 50 noisy=0
XPIN  rfin vssi fx_pad
XPOUT rfout vssb fx_pad
XCPL  rfout rfo fx_couple
RLOAD rfo 0 50 noisy=0

Vt0   t0 0 {vdd*(code-2*floor(code/2))}
Vt1   t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2   t2 0 {vdd*floor(code/4)}
Ven   en 0 0

XDUT  rfin rfout vdda vssa vddb vssb vssi vssl vext t0 t1 t2 en vcal det_rf det_ref sopla_ana

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 4 7
  alterparam code = $code
  reset
  noise v(rfo) VIN lin 18 3.1e9 4.8e9
  setplot noise1
  wrdata noise_c{$code}.dat inoise_spectrum
  setplot const
  destroy all
end
echo "noise_files = 3"
.endc
.end

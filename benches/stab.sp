stab bench
* ----------------------------------------------------------------------------
* stab.sp  Two-port S at every code and mode, with and without the ground return
* ----------------------------------------------------------------------------
* Writes one S file a return, mode and code for benches/stab_post.py. ret=1
* puts the ground bonds of the stage and the buffer at the datasheet's
* largest inductance and the input ground's bond at its +10% extreme.
* lgnd_sweep, where set, puts every ground bond of the stage and the buffer
* at that inductance for the bond sweeps.
.include dut.spice

.param code=4 mode=0 ret=0 lgnd_sweep=0
.param lgnd={lgnd_sweep > 0 ? lgnd_sweep : 0.5n + ret*(ground_bond_max - 0.5n)}

Vsup  vext 0 {vdd}
XPKG  vext vdda vssa vddb vssb vssi vssl fx_package lgnd={lgnd} tbi={1 + 0.1*ret}
VIN   rfsrc 0 dc 0 ac 1 portnum 1 z0 50
XPIN  rfsrc vssi fx_pad
XPOUT rfout vssb fx_pad
XCPL  rfout rfo fx_couple
VOUT  rfo 0 dc 0 ac 0 portnum 2 z0 50

Vt0   t0 0 {vdd*(code-2*floor(code/2))}
Vt1   t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2   t2 0 {vdd*floor(code/4)}
Ven   en 0 {vdd*mode}

XDUT  rfsrc rfout vdda vssa vddb vssb vssi vssl vext t0 t1 t2 en vcal det_rf det_ref sopla_ana

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach ret 0 1
  foreach mode 0 1
    foreach code 0 1 2 3 4 5 6 7
      alterparam ret = $ret
      alterparam code = $code
      alterparam mode = $mode
      reset
      sp dec 40 0.1e9 20e9
      wrdata stab_r{$ret}_m{$mode}_c{$code}.dat s_1_1 s_2_1 s_1_2 s_2_2
      destroy all
    end
  end
end
echo "stab_files = 32"
.endc
.end

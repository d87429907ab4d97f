* ----------------------------------------------------------------------------
* sopla_ana.spice  Analog top: core, bias, detectors, coils, drivers
* ----------------------------------------------------------------------------
* Every port but the signals is a supply or ground pin of the package, apart
* from vdd_board, the board's supply at Ld's far end. Ls ends on the board's
* ground, the only node 0 here. tl1 tlg tls tld scale the coils for the
* passive extremes.

.subckt sopla_ana rfin rfout vdda vssa vddb vssb vssi vssl vdd_board trim0 trim1 trim2 det_en vcal det_rf det_ref
+ tl1=1 tlg=1 tls=1 tld=1

XCORE tn gi g s d ld vb1 vcas vbb rfout t0 t1 t2 vdda vssa vddb vssb vssi vssl sopla_core
XBIAS vdda vssa en vb1 vcas vbb idet sopla_bias
XDET  rfout vcal det_rf det_ref idet vdda vssa sopla_det

* coils, off the drawn core
* Ld ends on the board's decoupled supply, so the stage's load current closes
* through the board and Ls, and never through a bond of the stage's pins.
XL1   rfin tn  sopla_coil l={l1} tol={tl1}
XLG   tn   gi  sopla_coil l={lg} tol={tlg}
XLS   s    0   sopla_coil l={ls} tol={tls}
XLD   ld   vdd_board sopla_coil l={ld} tol={tld}

* switch-gate and mode drivers
XB0   trim0  vssa vssa vdda vdda t0 sky130_fd_sc_hd__buf_2
XB1   trim1  vssa vssa vdda vdda t1 sky130_fd_sc_hd__buf_2
XB2   trim2  vssa vssa vdda vdda t2 sky130_fd_sc_hd__buf_2
XBEN  det_en vssa vssa vdda vdda en sky130_fd_sc_hd__buf_2
.ends sopla_ana

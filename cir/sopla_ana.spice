* ----------------------------------------------------------------------------
* sopla_ana.spice  Analog top: core, bias, detectors, coils, drivers
* ----------------------------------------------------------------------------
* tl1 tlg tls tld scale the coils for the passive extremes.

.subckt sopla_ana rfin rfout vdd vss trim0 trim1 trim2 det_en vcal det_rf det_ref
+ tl1=1 tlg=1 tls=1 tld=1

XCORE tn gi g s d ld vb1 vcas vbb rfout t0 t1 t2 vddc vss sopla_core
* The buffer's current is read here, because the drawn core has no named
* devices to probe. Ld returns the input stage's current outside the core.
VCORE vdd vddc 0
XBIAS vdd vss en vb1 vcas vbb idet sopla_bias
XDET  rfout vcal det_rf det_ref idet vdd vss sopla_det

* coils, off the drawn core
XL1   rfin tn  sopla_coil l={l1} tol={tl1}
XLG   tn   gi  sopla_coil l={lg} tol={tlg}
XLS   s    0   sopla_coil l={ls} tol={tls}
XLD   ld   vdd sopla_coil l={ld} tol={tld}

* switch-gate and mode drivers
XB0   trim0  vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
XB1   trim1  vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
XB2   trim2  vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
XBEN  det_en vss vss vdd vdd en sky130_fd_sc_hd__buf_2
.ends sopla_ana

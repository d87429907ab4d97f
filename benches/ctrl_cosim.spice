* ----------------------------------------------------------------------------
* ctrl_cosim.spice  sopla_ctrl co-simulated under Icarus through d_cosim
* ----------------------------------------------------------------------------

* Compiled register
* make ctrl writes this file with .param ctrl_vvp_file, the absolute path
* of build/ctrl/sopla_ctrl.vvp. signoff replaces $ROOT in the deck text, and
* a plain ngspice run takes ROOT from the environment.
.include $ROOT/build/ctrl/sopla_ctrl_path.spice

.subckt ctrl_cosim sclk sdi sle rst_n sdo trim0 trim1 trim2 det_en vdd gnd

* The bridge levels are fixed and referred to gnd, so vdd is left unloaded.
* Only one instance can run in a simulation, because the Icarus interface
* holds a single VVP simulation.

* Bridge and co-simulation models
.model ctrl_adc   adc_bridge (in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)
.model ctrl_rtl   d_cosim    (simulation="ivlng" sim_args=[{ctrl_vvp_file}] delay=50p)
.model ctrl_dac   dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)

* Inputs
aadc  [%vd(sclk gnd) %vd(sdi gnd) %vd(sle gnd) %vd(rst_n gnd)]
+     [sclk_d sdi_d sle_d rst_n_d] ctrl_adc

* Register
* Bit order follows sopla_ctrl_cosim: pins_in and pins_out, MSB first.
artl  [sclk_d sdi_d sle_d rst_n_d]
+     [sdo_d trim2_d trim1_d trim0_d det_en_d] ctrl_rtl

* Outputs
adac  [sdo_d trim2_d trim1_d trim0_d det_en_d]
+     [%vd(sdo gnd) %vd(trim2 gnd) %vd(trim1 gnd) %vd(trim0 gnd) %vd(det_en gnd)] ctrl_dac

.ends ctrl_cosim

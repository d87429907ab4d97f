# ----------------------------------------------------------------------------
# constraint.sdc  Timing constraints of sopla_ctrl at 200 MHz
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# Clock
set period 5.0
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty -setup 0.2  [get_clocks sclk]
set_clock_uncertainty -hold  0.05 [get_clocks sclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set inputs  [get_ports {sdi sle rst_n}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Port budgets
# The tester changes sdi, sle and rst_n on the falling edge of sclk, at
# 2.5 ns give or take 0.5 ns, and samples sdo on the next rising edge.
set outside [at_mean_arrival sclk]
set_input_delay  {*}$outside -max 3.0 $inputs
set_input_delay  {*}$outside -min 2.0 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# cicla_ctrl timing constraints (ps, fF)

current_design cicla_ctrl

set clk_period 4000

# Reference clock, 250 MHz
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 50 [get_clocks clk]
set_clock_uncertainty -hold 20 [get_clocks clk]

# Derate cells and nets 5 % both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $inputs
set_load 2 $outputs

# Count the port budgets from the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set outside [at_mean_arrival clk]

# Inputs come from the SAFFs and the counter's retiming flops, clocked by the
# reference. Their slow-corner clock-to-output is well under 800 ps, and the
# earliest change is taken as the edge itself.
set_input_delay {*}$outside -max 800 $inputs
set_input_delay {*}$outside -min 0 $inputs

# Outputs drive the analog code buffers and the counter's gate flops, which
# settle within the rest of the cycle, so 800 ps is left to them.
set_output_delay {*}$outside -max 800 $outputs
set_output_delay {*}$outside -min 0 $outputs

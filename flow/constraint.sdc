current_design vitra_ctrl

# Clocks
create_clock -name clk -period 20000 [get_ports clk]
# The pulse-end registers are clocked by the comparator. Its edges come at most once per
# CLK period and bear no phase to CLK.
create_clock -name cmp -period 20000 [get_ports cmp]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]
# pwm reaches its 10 pF only through the analog pad, so here it drives one on-chip buffer.
set_load 0.010 [get_ports pwm]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port budgets
# Budgets count from the mean clock arrival at the registers, so the flow reads this file
# again once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 [get_ports {rst_n cmp}]
set_input_delay {*}$outside -min 0.1 [get_ports {rst_n cmp}]
# chop, cs, y and db pass CLK itself, so their paths start at the clk port and not at a register.
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Comparator crossings
# The pulse ends on a comparator edge at any time in its window, and the armed registers
# release the pulse-end registers at a CLK edge. Both crossings keep a bound on their delay.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks cmp] -to [get_clocks clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks cmp]
set_false_path -hold -from [get_clocks cmp] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cmp]

# CLOCK
# The platform reads clk_period for synthesis.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVERS AND LOADS
# The driver's 2 ns edges are 1.2 ns between Liberty's 20 % and 80 % points.
set_input_transition 1.2 [get_ports {clk rst_n cal_start range}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports cmp]  ;# sense's output stage on VDDD
set_load 0.02 [all_outputs]                                       ;# level shifter input and its route

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORT BUDGETS
# The driver releases RST_N between 2 ns and 200 ns after a rising CLK edge,
# which times the registers' recovery and removal. Outputs must settle within
# 200 ns, which leaves the rest of the clock to the level shifters, the
# interlock and the switches.
set settle 200.0
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 200.0 [get_ports rst_n]
set_input_delay {*}$outside -min 2.0 [get_ports rst_n]
set_output_delay {*}$outside -max [expr {$clk_period - $settle}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# CMP, CAL_START and RANGE change at any time. Each gets a zero input delay
# only so that it has a clock, and a bound without a hold check replaces
# the single-cycle path.
set_input_delay {*}$outside 0.0 [get_ports {cmp cal_start range}]

# CMP and CAL_START go straight to two-flop synchronisers. The bound keeps the
# route to the first stage short.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {cmp cal_start}]
set_false_path -hold -from [get_ports {cmp cal_start}]

# RANGE reaches FAST through one OR gate and no register, and must arrive
# within 10 ns. OpenSTA counts FAST's output delay into a bound that ends at
# the port, so the bound is given on top of it.
set_max_delay [expr {$clk_period - $settle + 10.0}] -ignore_clock_latency \
  -from [get_ports range] -to [get_ports fast]
set_false_path -hold -from [get_ports range]

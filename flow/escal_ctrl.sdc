# Timing constraints of escal_ctrl

current_design escal_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival at the registers
# Before the tree this is plain -clock clk; once ::clock_tree_built is set
# (POST_CTS_TCL), it adds a register's clock pin as reference at every corner.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator decides within 3 ns of the rising edge and is sampled on the
# falling edge, so it leaves 2 ns to the sampling register.
set_input_delay {*}$outside -max 3.0 [get_ports cmp_hi]
set_input_delay {*}$outside -min 0.1 [get_ports cmp_hi]

# rst_n and cal_req pass two-flop synchronisers, yet keep the budget of a
# clocked input.
set synchronised [get_ports {rst_n cal_req}]
set_input_delay {*}$outside -max 2.0 $synchronised
set_input_delay {*}$outside -min 0.1 $synchronised

# oe comes from the user's rising edge and the live codes sample it on the
# falling edge, so this path has half a period less the budget.
set_input_delay {*}$outside -max 2.0 [get_ports oe]
set_input_delay {*}$outside -min 0.1 [get_ports oe]

set outputs [all_outputs]
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

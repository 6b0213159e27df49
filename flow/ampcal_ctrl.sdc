# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT BUDGETS
# A port's budget counts from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_budget [expr {0.3 * $clk_period}]

# The release of rst_n is timed (recovery and removal) as if it came from a register on clk.
set clocked_inputs [get_ports {rst_n trim[*] dec valid late}]
set_input_delay {*}$outside -max $io_budget $clocked_inputs
set_input_delay {*}$outside -min 0.0 $clocked_inputs

set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# tx_req is asynchronous to clk and enters the two-flop synchroniser. level is held by the system while tx_req
# rises and is taken only once the synchroniser has seen it. Both keep a bound on their wires and no hold check.
set system_inputs [get_ports {tx_req level[*]}]
set_input_delay {*}$outside 0.0 $system_inputs
set_max_delay -ignore_clock_latency -from $system_inputs $io_budget
set_false_path -hold -from $system_inputs

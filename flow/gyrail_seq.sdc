# gyrail_seq constraints, for the flow and for flow/time_corner.tcl

set clk_period 50.0
set clk_port [get_ports clk]
create_clock -name clk -period $clk_period $clk_port
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates as sign-off times them
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The outputs run to the level shifters at the analog macro's edge, so we give them
# 20 fF, more than a net inside the core would have.
set data_inputs [get_ports {rst_n range_req}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n range_req}]
set_load 0.02 $outputs
set_max_fanout 8 [current_design]

# Port budgets
# The sequencer sits on VCORE inside the core's 20 MHz domain. The core launches
# RANGE_REQ and RST_N from its own flops and samples RANGE_ACK and RANGE_BUSY on the
# next edge, so the core's logic on each side gets 30% of the period (15 ns) and the
# combinational path from RANGE_REQ to RANGE_BUSY keeps the remaining 20 ns. The range
# controls are held to the same budget, so they settle well inside one cycle at the
# level shifters. Minimum delays of zero give the hold checks no credit from outside.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_share 0.3
set_input_delay {*}$outside -max [expr {$clk_period * $io_share}] $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_share}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

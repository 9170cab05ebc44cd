# Burst sequencer, 10 MHz from the 1.8 V core domain

source /opt/signoff/sdc.tcl

set period 100.0
set inputs [get_ports rst_n]

# Clocks
# wake_req clocks the request flop, so it gets a clock of its own. Its period
# only sets how the request's paths are reported.
create_clock -name clk -period $period [get_ports clk]
create_clock -name wake_req -period $period [get_ports wake_req]
set_clock_uncertainty -setup 0.25 [get_clocks {clk wake_req}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk wake_req}]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n wake_req}]
set_load 0.02 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# The neighbouring 1.8 V logic launches rst_n and captures the outputs on this
# clock, so each side of the boundary gets a fifth of the period.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Request crossing
# The request flop switches at any phase of clk, and the synchroniser and the
# clock gate's own latch take care of that, so the path from it to both is held
# to a tenth of the period instead of being timed against clk. The gate's enable
# from busy stays timed on clk as a gating check.
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from [get_clocks wake_req] -to [get_clocks clk]
set_false_path -hold -from [get_clocks wake_req] -to [get_clocks clk]

# busy and rst_n clear the request flop asynchronously. A request edge that
# meets the clear's release is either caught or not, and both are correct, so
# the clear has no recovery or removal check against wake_req.
set_false_path -from [get_clocks clk] -to [get_clocks wake_req]

# Burst sequencer, 10 MHz from the 1.8 V core domain

source /opt/signoff/sdc.tcl

set period 100.0
set inputs [get_ports {rst_n wake_req}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n wake_req}]
set_load 0.02 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# The neighbouring 1.8 V logic launches rst_n and wake_req and captures the
# outputs on this clock, so each side of the boundary gets a fifth of the period.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

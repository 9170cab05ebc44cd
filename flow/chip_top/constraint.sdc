# Chip top around burstpixelcolumn, 10 MHz

set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n wake_req}]
set_load 0.02 [get_ports {valid busy}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# The chip's own logic launches the request and captures the status on clk,
# with a fifth of the period on each side of the boundary.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports wake_req]
set_input_delay -clock clk -min 0.0 [get_ports wake_req]
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {valid busy}]
set_output_delay -clock clk -min 0.0 [get_ports {valid busy}]

# The chip's reset is asynchronous and only the synchronizer sees it.
set_false_path -from [get_ports rst_n]

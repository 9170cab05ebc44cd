###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2500 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {sel[13]$_DFF_PN0_/CLK}] [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

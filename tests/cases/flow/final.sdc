###############################################################################
# Created by write_sdc
###############################################################################
current_design igmara_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 8.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
create_clock -name wclk -period 4.0000 [get_ports {wclk}]
set_propagated_clock [get_clocks {wclk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

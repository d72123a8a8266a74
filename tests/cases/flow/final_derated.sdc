###############################################################################
# Created by write_sdc
###############################################################################
current_design ls_seq
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_load -pin_load 0.0100 [get_ports {az}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

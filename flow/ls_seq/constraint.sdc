# ==============================================================================
# constraint.sdc: ls_seq at 20 MHz, START and RST_N asynchronous
# ==============================================================================
current_design ls_seq

# ---- clocks ------------------------------------------------------------------
# CLK reaches the flops through the kit clock gate u_cg
create_clock -name clk   -period 50 [get_ports clk]
# START clocks the request flop alone; it has no rate, 50 ns only bounds
create_clock -name start -period 50 [get_ports start]

# ---- derates: 5 % early and late ---------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- ports -------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]                   ;# ls_phase inputs and wire
set_input_delay  0  -clock clk [get_ports rst_n]
set_output_delay -max 25 -clock clk [all_outputs]   ;# phases settled in half a cycle
set_output_delay -min 0  -clock clk [all_outputs]

# ---- asynchronous crossings: one period, no hold -----------------------------
# req (START) into the clock gate, ack and VALID; ack back into req
set_max_delay 50 -ignore_clock_latency -from [get_clocks start] -to [get_clocks clk]
set_max_delay 50 -ignore_clock_latency -from [get_clocks clk]   -to [get_clocks start]
# hold of a handshake that waits for the other side: not a timing check
set_false_path -hold -from [get_clocks start] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]   -to [get_clocks start]
# RST_N: asserted asynchronously, released with GCLK stopped (req = ack = 0)
set_max_delay 50 -ignore_clock_latency -from [get_ports rst_n]
# removal of a release that no clock edge follows closely: not a timing check
set_false_path -hold -from [get_ports rst_n]

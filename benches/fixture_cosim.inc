* Fixture of the decode and margin benches: the analog core ls_core as
* transistors, with the RTL sequencer rtl/ls_seq.sv run by Icarus through
* ngspice's d_cosim into the same transistor phase drivers (the CPU fallback of
* lockstrap architecture, section 6: a decode costs about a seventh). The
* bridges stand in for the kit flops' inputs and outputs only. The bench's own
* wrapper ls_cosim_top names the core xdut.xcore, so probes read as in the
* kit-cell fixture.
* Reset: a falling edge at 5 ns (an event-driven flop sees no reset that is
* low from time zero), released at 61 ns.
.include board.inc
.include ../ip/ls_core.spice
vrst rsts 0 pwl(0 {vdd} 4n {vdd} 6n 0 60n 0 62n {vdd})
.subckt ls_cosim_top VDD VSS PA PB CLK RST_N START SGN MAG2 MAG1 MAG0 VALID
abin [CLK RST_N START] [clk_d rst_n_d start_d] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
aseq [clk_d rst_n_d start_d] [en_d rel_d smp_d az_d ev_d lat_d valid_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ls_seq.vvp"]
about [en_d rel_d smp_d az_d ev_d lat_d valid_d] [en rel smp az ev lat VALID] seq_out
* edges about those of a kit flop's output into the phase drivers' first inverters
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
xcore PA PB en rel smp az ev lat SGN MAG2 MAG1 MAG0 VDD VSS ls_core
.ends ls_cosim_top
xdut vdd 0 pa pb clk rst_n start sgn mag2 mag1 mag0 valid ls_cosim_top

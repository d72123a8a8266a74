* ==============================================================================
* fixture3_cosim: three-pin analog core, RTL sequencer by d_cosim
* ==============================================================================
.include board3.inc
.include ../ip/ls_core3.spice
* reset falls at 5 ns: Icarus needs an edge
vrst rsts 0 pwl(0 {vdd} 4n {vdd} 6n 0 60n 0 62n {vdd})

* ---- wrapper: core as xdut.xcore ---------------------------------------------
.subckt ls3_cosim_top VDD VSS PA PB PC CLK RST_N START SGN MAG3 MAG2 MAG1 MAG0 VALID
* kit flop inputs
abin  [CLK RST_N START] [clk_d rst_n_d start_d] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
* RTL in Icarus
aseq  [clk_d rst_n_d start_d] [en_d rel_d smp_d az_d ev_d lat_d valid_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ls_seq.vvp"]
* kit flop output edges
about [en_d rel_d smp_d az_d ev_d lat_d valid_d] [en rel smp az ev lat VALID] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
xcore PA PB PC en rel smp az ev lat SGN MAG3 MAG2 MAG1 MAG0 VDD VSS ls_core3
.ends ls3_cosim_top

xdut vdd 0 pa pb pc clk rst_n start sgn mag3 mag2 mag1 mag0 valid ls3_cosim_top

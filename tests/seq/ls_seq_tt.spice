* ==============================================================================
* ls_seq_tt: kit-cell sequencer, one decode at tt
* ==============================================================================
* run from the root: ngspice -b tests/seq/ls_seq_tt.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/ls_seq.spice
.temp 27
.param vdd=1.8
.option klu trtol=1

VDD  vdd  0 {vdd}
* drivers' own supply
VDDB vddb 0 {vdd}

* ---- inputs through kit buffers ----------------------------------------------
* START held high from 212 ns
VCLK clk_s 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
VRST rst_s 0 PWL(0 0 100n 0 101n {vdd})
VSTA sta_s 0 PWL(0 0 212n 0 213n {vdd})
XBCLK clk_s 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_2
XBRST rst_s 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1
XBSTA sta_s 0 0 vddb vddb start sky130_fd_sc_hd__buf_1

* ---- sequencer and loads -----------------------------------------------------
XSEQ clk rst_n start en rel smp az ev lat valid vdd 0 ls_seq
* phase driver inputs, wiring
CEN  en    0 20f
CREL rel   0 20f
CSMP smp   0 20f
CAZ  az    0 20f
CEV  ev    0 20f
CLAT lat   0 20f
CVAL valid 0 20f

.control
set num_threads=1

save clk start en rel smp az ev lat valid i(VDD)
* trtol 1: flops miscount at 7
tran 5n 2.5u
rusage time
let vh = 0.9
meas tran t_start    when v(start)=vh rise=1
meas tran t_en_on    when v(en)=vh    rise=1
meas tran t_rel_on   when v(rel)=vh   rise=1
meas tran t_smp_on   when v(smp)=vh   rise=1
meas tran t_az_off   when v(az)=vh    fall=1
meas tran t_smp_off  when v(smp)=vh   fall=1
meas tran t_ev_on    when v(ev)=vh    rise=1
meas tran t_lat_on   when v(lat)=vh   rise=1
meas tran t_lat_off  when v(lat)=vh   fall=1
meas tran t_az_on    when v(az)=vh    rise=1
meas tran t_ev_off   when v(ev)=vh    fall=1
meas tran t_rel_off  when v(rel)=vh   fall=1
meas tran t_en_off   when v(en)=vh    fall=1
meas tran t_valid_on when v(valid)=vh rise=1
meas tran i_run_avg avg i(VDD) from=t_en_on to=t_en_off
echo "gated-edge index from en on (50 ns a cycle):"
print (t_rel_on - t_en_on)/50n (t_smp_on - t_en_on)/50n (t_az_off - t_en_on)/50n
print (t_smp_off - t_en_on)/50n (t_ev_on - t_en_on)/50n (t_lat_on - t_en_on)/50n
print (t_lat_off - t_en_on)/50n (t_az_on - t_en_on)/50n (t_ev_off - t_en_on)/50n
print (t_rel_off - t_en_on)/50n (t_en_off - t_en_on)/50n (t_valid_on - t_en_on)/50n
print (t_en_on - t_start)/1n (t_lat_off - t_start)/1u
print -i_run_avg/1u
.endc
.end

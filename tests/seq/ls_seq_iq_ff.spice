* ==============================================================================
* ls_seq_iq_ff: kit-cell sequencer idle current at ff
* ==============================================================================
* run from the root: ngspice -b tests/seq/ls_seq_iq_ff.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/ls_seq.spice
.temp 125
.param vdd=1.98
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
save clk start en az lat valid i(VDD)
* trtol 1, as the tt deck
tran 5n 3.5u
rusage time
meas tran t_lat_off    when v(lat)=0.99   fall=1
meas tran t_valid_on   when v(valid)=0.99 rise=1
meas tran v_en_idle    find v(en)         at=3.4u
meas tran v_az_idle    find v(az)         at=3.4u
meas tran v_valid_idle find v(valid)      at=3.4u
meas tran i_idle avg i(VDD) from=2.5u to=3.5u
* second half: window settled
meas tran i_idle_late avg i(VDD) from=3.0u to=3.5u
echo "idle VDD current, nA (2.5..3.5 us, 3.0..3.5 us):"
let iq_na      = -i_idle/1n
let iq_late_na = -i_idle_late/1n
print iq_na iq_late_na
.endc
.end

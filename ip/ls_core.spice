* ==============================================================================
* ls_core: analog decoder, every block as transistors
* ==============================================================================

* ---- blocks ------------------------------------------------------------------
.include ls_sampler.spice
.include ls_latch.spice
.include ls_phase.spice
.include ls_fginv_core.spice
.include ls_fginv_pre.spice
.include ls_fginv_main.spice
.include ls_lsb_path.spice
.include ls_msb_path.spice
.include arrays/ls_arr_ea.spice
.include arrays/ls_arr_u025.spice
.include arrays/ls_arr_sgn.spice
.include arrays/ls_arr_mag2.spice
.include arrays/ls_arr_mag1.spice
.include arrays/ls_arr_u075.spice
.include arrays/ls_arr_u125.spice
.include arrays/ls_arr_u175.spice
.include arrays/ls_arr_mag0.spice

.subckt ls_core PA PB en_i rel_i smp_i az_i ev_i lat_i SGN MAG2 MAG1 MAG0 VDD VSS

* ---- phase drivers -----------------------------------------------------------
xph en_i rel_i smp_i az_i ev_i lat_i en enb relb smp smpb az azb ev evb lat latb cp cn VDD VSS ls_phase

* ---- samplers ----------------------------------------------------------------
* L bus to VSS, H bus to VDD
xsal PA pa_l smp smpb ev evb relb VSS VDD VSS ls_sampler
xsah PA pa_h smp smpb ev evb relb VDD VDD VSS ls_sampler
xsbl PB pb_l smp smpb ev evb relb VSS VDD VSS ls_sampler
xsbh PB pb_h smp smpb ev evb relb VDD VDD VSS ls_sampler

* ---- floating-gate paths -----------------------------------------------------
* MSB path: EA U025 SGN MAG2 MAG1
xmsb pa_l pb_l pb_h cp az azb ev evb en enb d_u175 qb_sgn qb_mag2 q_mag1 VDD VSS ls_msb_path
* LSB path: U075 U125 U175 MAG0
xlsb pa_l pa_h pb_l pb_h cp cn az azb ev evb en enb d_u175 q_mag0 VDD VSS ls_lsb_path

* ---- output latches ----------------------------------------------------------
xlsgn  qb_sgn  lat latb SGN  sgn_b  VDD VSS ls_latch
xlmag2 qb_mag2 lat latb MAG2 mag2_b VDD VSS ls_latch
xlmag1 q_mag1  lat latb MAG1 mag1_b VDD VSS ls_latch
xlmag0 q_mag0  lat latb MAG0 mag0_b VDD VSS ls_latch

.ends ls_core

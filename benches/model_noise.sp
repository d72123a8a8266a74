* ==============================================================================
* model_noise: FG noise in the AZ loop, one unit's capacitance
* ==============================================================================
.param vdd=1.8
* band 398 kHz .. 10 GHz: 1 / (2 pi 400 ns), AZ open to the close of LAT; slower noise is
* auto-zeroed. Sparse solver: KLU breaks .noise.
.option sparse

* ---- supply and AZ-phase controls --------------------------------------------
vdd  vdd 0 {vdd}
vaz  az  0 {vdd}
vazb azb 0 0
vev  ev  0 0
vevb evb 0 {vdd}
ven  en  0 {vdd}
venb enb 0 0
vmid mid 0 dc {vdd/2} ac 1
vlo  lo  0 0
vhi  hi  0 {vdd}

* ---- the LSB path, plates at their AZ levels ---------------------------------
xl   mid mid mid mid lo hi az azb ev evb en enb d_u175 q_mag0 vdd 0 ls_lsb_path
cw_d175 d_u175 0 16f
cw_q0   q_mag0 0 5f

* ---- the MSB path, plates at their AZ levels ---------------------------------
xm   mid mid mid lo az azb ev evb en enb d_u175 qb_sgn qb_mag2 q_mag1 vdd 0 ls_msb_path
cw_qsgn  qb_sgn  0 5f
cw_qmag2 qb_mag2 0 5f
cw_qmag1 q_mag1  0 5f

* ---- one unit, 1 V ac across -------------------------------------------------
vcu  cu 0 dc 0 ac 1
xcu  cu 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ---- blocks ------------------------------------------------------------------
.include ../ip/ls_fginv_core.spice
.include ../ip/ls_fginv_pre.spice
.include ../ip/ls_fginv_main.spice
.include ../ip/ls_lsb_path.spice
.include ../ip/ls_msb_path.spice
.include ../ip/arrays/ls_arr_ea.spice
.include ../ip/arrays/ls_arr_u025.spice
.include ../ip/arrays/ls_arr_sgn.spice
.include ../ip/arrays/ls_arr_mag2.spice
.include ../ip/arrays/ls_arr_mag1.spice
.include ../ip/arrays/ls_arr_u075.spice
.include ../ip/arrays/ls_arr_u125.spice
.include ../ip/arrays/ls_arr_u175.spice
.include ../ip/arrays/ls_arr_mag0.spice

.control
* ---- unit capacitance at 1 MHz -----------------------------------------------
ac lin 1 1meg 1meg
let cu = mag(i(vcu)) / (2 * pi * 1meg)
echo "unit_cap_f = $&cu"
* ---- FG noise of each stage, 398 kHz to 10 GHz -------------------------------
foreach st xm.fg_ea xm.fg_u025 xl.fg_u075 xl.fg_u125 xl.fg_u175 xm.fg_sgn xm.fg_mag2 xm.fg_mag1 xl.fg_mag0
  noise v($st) vmid dec 20 398k 10g 1000
  echo "noise_run $st"
  print all
  destroy all
end
.endc
.end

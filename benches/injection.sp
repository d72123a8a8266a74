* ==============================================================================
* injection: floating-gate step when the reset switch opens
* ==============================================================================
.param vdd=1.8 taz=1u

* ---- supply, pins at mid through the board -----------------------------------
vdd  vdd  0 {vdd}
vmid smid 0 {vdd/2}
rpa  smid pa 100k
cpa  pa   0  2p
rpb  smid pb 100k
cpb  pb   0  2p

* ---- phases: flop-like edges into the real drivers ---------------------------
ven  en_i  0 pwl(0 0 5n 0 5.3n {vdd})
vaz  az_i  0 pwl(0 {vdd} {taz} {vdd} {taz+0.3n} 0)
vlo  lo    0 0
xph  en_i lo lo az_i lo lo en enb relb smp smpb az azb ev evb lat latb cp cn vdd 0 ls_phase
* phase-line wiring, as in the decoder
cw_en  en  0 35f
cw_enb enb 0 35f
cw_az  az  0 35f
cw_azb azb 0 35f
cw_ev  ev  0 35f
cw_evb evb 0 35f
cw_cp  cp  0 35f
cw_cn  cn  0 35f

* ---- both paths, plates at their AZ levels -----------------------------------
xl   pa pa pb pb cp cn az azb ev evb en enb d_u175 q_mag0 vdd 0 ls_lsb_path
xm   pa pb pb cp az azb ev evb en enb d_u175 qb_sgn qb_mag2 q_mag1 vdd 0 ls_msb_path
cw_d175  d_u175  0 16f
cw_q0    q_mag0  0 5f
cw_qsgn  qb_sgn  0 5f
cw_qmag2 qb_mag2 0 5f
cw_qmag1 q_mag1  0 5f

* ---- blocks ------------------------------------------------------------------
.include ../ip/ls_phase.spice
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
save v(az) v(xm.fg_ea) v(xl.fg_u075) v(xl.fg_u125) v(xl.fg_u175) v(xl.fg_mag0)
tran 0.1n 1.05u
* ---- FG before AZ opens and 40 ns after --------------------------------------
let tb = 0.995u
let ta = 1.04u
set worst = 0
foreach st xm.fg_ea xl.fg_u075 xl.fg_u125 xl.fg_u175 xl.fg_mag0
  meas tran vb find v($st) at=$&tb
  meas tran va find v($st) at=$&ta
  let dv = (va - vb) * 1e3
  echo "inj $st = $&dv mV (trip $&vb V)"
  let w = max($worst, abs(dv))
  set worst = "$&w"
end
echo "inj_mv = $worst"
.endc
.end

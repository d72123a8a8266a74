* ==============================================================================
* msb_margin: floating-gate margins of the drawn MSB path
* ==============================================================================
.param vdd=1.8 st=0
* pin states of least |f|: st 0 (0.48, 0) EA U025 MAG2; 1 (0.48, 0.48) EA SGN;
* 2 (0, 0.48) U025 MAG2; 3 (0.52, 0.48) MAG1
.param xa = {st < 2 ? 0.48 : (st == 2 ? 0 : 0.52)}
.param xb = {st == 0 ? 0 : 0.48}
* decision signs, +1 where f > 0 (FG falls), read back in .control
.param s_ea   = {st == 2 ? -1 : 1}
.param s_sgn  = {(st == 1 || st == 3) ? 1 : -1}
.param s_mag1 = {st == 2 ? 1 : -1}
vsea   sea   0 {s_ea}
vsu025 su025 0 1
vssgn  ssgn  0 {s_sgn}
vsmag2 smag2 0 1
vsmag1 smag1 0 {s_mag1}

* ---- supply, pins through the board ------------------------------------------
vdd  vdd  0 {vdd}
vsa  sa   0 {xa*vdd}
rpa  sa   pa 100k
cpa  pa   0  2p
vsb  sb   0 {xb*vdd}
rpb  sb   pb 100k
cpb  pb   0  2p

* ---- phases: one decode, 50 ns clock, flop-like edges ------------------------
ven  en_i  0 pwl(0 0 10n 0 10.3n {vdd})
vrel rel_i 0 pwl(0 0 60n 0 60.3n {vdd})
vsmp smp_i 0 pwl(0 0 110n 0 110.3n {vdd} 1460n {vdd} 1460.3n 0)
vaz  az_i  0 pwl(0 {vdd} 1410n {vdd} 1410.3n 0)
vev  ev_i  0 pwl(0 0 1510n 0 1510.3n {vdd})
vlo  lat_i 0 0
xph  en_i rel_i smp_i az_i ev_i lat_i en enb relb smp smpb az azb ev evb lat latb cp cn
+    vdd 0 ls_phase
* line and bus wiring: the core's extraction less the MSB path's
.include ../build/wire_loads/msb_margin.inc

* ---- samplers onto the plate buses -----------------------------------------------
xsal pa pa_l smp smpb ev evb relb 0   vdd 0 ls_sampler
xsah pa pa_h smp smpb ev evb relb vdd vdd 0 ls_sampler
xsbl pb pb_l smp smpb ev evb relb 0   vdd 0 ls_sampler
xsbh pb pb_h smp smpb ev evb relb vdd vdd 0 ls_sampler

* ---- the MSB path, its outputs into the latches ----------------------------------
xm   pa_l pb_l pb_h cp az azb ev evb en enb d_u175 qb_sgn qb_mag2 q_mag1 vdd 0 ls_msb_path
xlsgn  qb_sgn  lat latb sgn  sgn_b  vdd 0 ls_latch
xlmag2 qb_mag2 lat latb mag2 mag2_b vdd 0 ls_latch
xlmag1 q_mag1  lat latb mag1 mag1_b vdd 0 ls_latch

* ---- the LSB path's share of the lines: its units, 9.2 fF each -------------------
co_pal pa_l 0 74f
co_pah pa_h 0 74f
co_pbl pb_l 0 74f
co_pbh pb_h 0 74f
co_cp  cp   0 18f
co_cn  cn   0 18f
co_d   d_u175 0 37f
* D_U175: U175's D driver; U175 decides 0 in all four states, DB stays high
xdp  d_u175 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58
xdn  d_u175 vdd 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- blocks ----------------------------------------------------------------------
.include ../ip/ls_phase.spice
.include ../ip/ls_sampler.spice
.include ../ip/ls_latch.spice
.include ../ip/ls_fginv_core.spice
.include ../ip/ls_fginv_pre.spice
.include ../ip/ls_fginv_main.spice
.include ../ip/ls_msb_path.spice
.include ../ip/arrays/ls_arr_ea.spice
.include ../ip/arrays/ls_arr_u025.spice
.include ../ip/arrays/ls_arr_sgn.spice
.include ../ip/arrays/ls_arr_mag2.spice
.include ../ip/arrays/ls_arr_mag1.spice

.control
save v(xm.fg_ea) v(xm.fg_u025) v(xm.fg_sgn) v(xm.fg_mag2) v(xm.fg_mag1)
+ v(sea) v(su025) v(ssgn) v(smag2) v(smag1)
tran 0.5n 1.72u
* ---- trip just before AZ opens, FG as LAT would close ----------------------------
set worst = 1e9
foreach st ea u025 sgn mag2 mag1
  meas tran vtrip find v(xm.fg_$st) at=1.405u
  meas tran veval find v(xm.fg_$st) at=1.71u
  meas tran dsg find v(s$st) at=1.71u
  let m = (vtrip - veval) * dsg * 1e3
  echo "margin $st = $&m mV"
  let w = min($worst, m)
  set worst = "$&w"
end
echo "margin_mv = $worst"
.endc
.end

* ==============================================================================
* startup: auto-zero of every floating gate from either rail
* ==============================================================================
.param vdd=1.8

* ---- supply, EN step at t = 0 ------------------------------------------------
vdd  vdd 0 {vdd}
vaz  az  0 {vdd}
vazb azb 0 0
vev  ev  0 0
vevb evb 0 {vdd}
ven  en  0 pwl(0 0     1n {vdd})
venb enb 0 pwl(0 {vdd} 1n 0)
vmid mid 0 {vdd/2}
vhi  hi  0 {vdd}

* ---- two copies: FG from VSS, FG from VDD ------------------------------------
xlo vdd az azb ev evb en enb mid hi stages
xhi vdd az azb ev evb en enb mid hi stages
.ic v(xhi.fg_ea)={vdd}
.ic v(xhi.fg_u025)={vdd}
.ic v(xhi.fg_u075)={vdd}
.ic v(xhi.fg_u125)={vdd}
.ic v(xhi.fg_u175)={vdd}
.ic v(xhi.fg_sgn)={vdd}
.ic v(xhi.fg_mag2)={vdd}
.ic v(xhi.fg_mag1)={vdd}
.ic v(xhi.fg_mag0)={vdd}

* ==============================================================================
* stages: the nine stages with their arrays and loads
* ==============================================================================
.subckt stages vdd az azb ev evb en enb mid hi

* ---- pre-stages --------------------------------------------------------------
* cw_fg: FG wiring of the drawn paths, extracted, lumped to VSS
* EA: D_EA into MAG1
rea_pa mid ea_pa 100k
cea_pa  ea_pa 0 2p
xea_arr fg_ea ea_pa 0 0 ls_arr_ea
xea fg_ea d_ea ea_db az azb ev evb en enb vdd 0 ls_fginv_pre
cw_fg_ea fg_ea 0 19.4f
cw_d_ea d_ea  0 10f

* U025: DB_U025 into MAG1
ru025_pa mid u025_pa 100k
cu025_pa   u025_pa 0 2p
ru025_pb mid u025_pb 100k
cu025_pb   u025_pb 0 2p
xu025_arr fg_u025 u025_pa u025_pb 0 0 ls_arr_u025
xu025 fg_u025 u025_d db_u025 az azb ev evb en enb vdd 0 ls_fginv_pre
cw_fg_u025 fg_u025 0 20.7f
cw_db_u025 db_u025 0 10f

* U075: D_U075 into MAG0
ru075_pa mid u075_pa 100k
cu075_pa  u075_pa 0 2p
ru075_pb mid u075_pb 100k
cu075_pb  u075_pb 0 2p
xu075_arr fg_u075 u075_pa u075_pb hi 0 ls_arr_u075
xu075 fg_u075 d_u075 u075_db az azb ev evb en enb vdd 0 ls_fginv_pre
cw_fg_u075 fg_u075 0 19.4f
cw_d_u075 d_u075  0 10f

* U125: DB_U125 into MAG0
ru125_pa mid u125_pa 100k
cu125_pa   u125_pa 0 2p
ru125_pb mid u125_pb 100k
cu125_pb   u125_pb 0 2p
xu125_arr fg_u125 u125_pa u125_pb 0 0 ls_arr_u125
xu125 fg_u125 u125_d db_u125 az azb ev evb en enb vdd 0 ls_fginv_pre
cw_fg_u125 fg_u125 0 19.4f
cw_db_u125 db_u125 0 10f

* U175: D_U175 into MAG2, MAG1, MAG0
ru175_pa mid u175_pa 100k
cu175_pa  u175_pa 0 2p
ru175_pb mid u175_pb 100k
cu175_pb  u175_pb 0 2p
xu175_arr fg_u175 u175_pa u175_pb hi 0 ls_arr_u175
xu175 fg_u175 d_u175 u175_db az azb ev evb en enb vdd 0 ls_fginv_pre
cw_fg_u175 fg_u175 0 19.4f
cw_d_u175 d_u175  0 10f

* ---- main stages, Q and QB as latch inputs -----------------------------------
* SGN
rsgn_pa mid sgn_pa 100k
csgn_pa sgn_pa 0 2p
rsgn_pb mid sgn_pb 100k
csgn_pb sgn_pb 0 2p
xsgn_arr fg_sgn sgn_pa sgn_pb 0 0 ls_arr_sgn
xsgn fg_sgn sgn_q sgn_qb az azb ev evb en enb vdd 0 ls_fginv_main
cw_fg_sgn fg_sgn 0 19.4f
xsgn_lq  sgn_q  0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xsgn_lqb sgn_qb 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* MAG2
rmag2_pa mid mag2_pa 100k
cmag2_pa mag2_pa 0 2p
rmag2_pb mid mag2_pb 100k
cmag2_pb mag2_pb 0 2p
xmag2_arr fg_mag2 mag2_pa mag2_pb 0 d_u175 0 ls_arr_mag2
xmag2 fg_mag2 mag2_q mag2_qb az azb ev evb en enb vdd 0 ls_fginv_main
cw_fg_mag2 fg_mag2 0 23.8f
xmag2_lq  mag2_q  0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xmag2_lqb mag2_qb 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* MAG1
rmag1_pa mid mag1_pa 100k
cmag1_pa mag1_pa 0 2p
xmag1_arr fg_mag1 mag1_pa 0 d_ea db_u025 d_u175 0 ls_arr_mag1
xmag1 fg_mag1 mag1_q mag1_qb az azb ev evb en enb vdd 0 ls_fginv_main
cw_fg_mag1 fg_mag1 0 19.5f
xmag1_lq  mag1_q  0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xmag1_lqb mag1_qb 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* MAG0
rmag0_pa mid mag0_pa 100k
cmag0_pa mag0_pa 0 2p
rmag0_pb mid mag0_pb 100k
cmag0_pb mag0_pb 0 2p
xmag0_arr fg_mag0 mag0_pa mag0_pb 0 d_u075 db_u125 d_u175 0 ls_arr_mag0
xmag0 fg_mag0 mag0_q mag0_qb az azb ev evb en enb vdd 0 ls_fginv_main
cw_fg_mag0 fg_mag0 0 23.9f
xmag0_lq  mag0_q  0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xmag0_lqb mag0_qb 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends stages

* ---- blocks ------------------------------------------------------------------
.include ../ip/ls_fginv_core.spice
.include ../ip/ls_fginv_pre.spice
.include ../ip/ls_fginv_main.spice
.include ../ip/arrays/ls_arr_ea.spice
.include ../ip/arrays/ls_arr_u025.spice
.include ../ip/arrays/ls_arr_u075.spice
.include ../ip/arrays/ls_arr_u125.spice
.include ../ip/arrays/ls_arr_u175.spice
.include ../ip/arrays/ls_arr_sgn.spice
.include ../ip/arrays/ls_arr_mag2.spice
.include ../ip/arrays/ls_arr_mag1.spice
.include ../ip/arrays/ls_arr_mag0.spice

.control
* ---- transient, 400 ns -------------------------------------------------------
save v(xlo.fg_ea) v(xlo.fg_u025) v(xlo.fg_u075) v(xlo.fg_u125) v(xlo.fg_u175) v(xlo.fg_sgn) v(xlo.fg_mag2) v(xlo.fg_mag1) v(xlo.fg_mag0) v(xhi.fg_ea) v(xhi.fg_u025) v(xhi.fg_u075) v(xhi.fg_u125) v(xhi.fg_u175) v(xhi.fg_sgn) v(xhi.fg_mag2) v(xhi.fg_mag1) v(xhi.fg_mag0)
tran 0.1n 400n
meas tran fg_start_mag0_hi find v(xhi.fg_mag0) at=0
* ---- final FG: the trip point ------------------------------------------------
meas tran fin_ea_lo   find v(xlo.fg_ea)   at=400n
meas tran fin_u025_lo find v(xlo.fg_u025) at=400n
meas tran fin_u075_lo find v(xlo.fg_u075) at=400n
meas tran fin_u125_lo find v(xlo.fg_u125) at=400n
meas tran fin_u175_lo find v(xlo.fg_u175) at=400n
meas tran fin_sgn_lo  find v(xlo.fg_sgn)  at=400n
meas tran fin_mag2_lo find v(xlo.fg_mag2) at=400n
meas tran fin_mag1_lo find v(xlo.fg_mag1) at=400n
meas tran fin_mag0_lo find v(xlo.fg_mag0) at=400n
meas tran fin_ea_hi   find v(xhi.fg_ea)   at=400n
meas tran fin_u025_hi find v(xhi.fg_u025) at=400n
meas tran fin_u075_hi find v(xhi.fg_u075) at=400n
meas tran fin_u125_hi find v(xhi.fg_u125) at=400n
meas tran fin_u175_hi find v(xhi.fg_u175) at=400n
meas tran fin_sgn_hi  find v(xhi.fg_sgn)  at=400n
meas tran fin_mag2_hi find v(xhi.fg_mag2) at=400n
meas tran fin_mag1_hi find v(xhi.fg_mag1) at=400n
meas tran fin_mag0_hi find v(xhi.fg_mag0) at=400n
* ---- last instant 1 mV away --------------------------------------------------
let err_ea_lo = abs(v(xlo.fg_ea) - fin_ea_lo)
meas tran ts_ea_lo when err_ea_lo=1m cross=last
let err_u025_lo = abs(v(xlo.fg_u025) - fin_u025_lo)
meas tran ts_u025_lo when err_u025_lo=1m cross=last
let err_u075_lo = abs(v(xlo.fg_u075) - fin_u075_lo)
meas tran ts_u075_lo when err_u075_lo=1m cross=last
let err_u125_lo = abs(v(xlo.fg_u125) - fin_u125_lo)
meas tran ts_u125_lo when err_u125_lo=1m cross=last
let err_u175_lo = abs(v(xlo.fg_u175) - fin_u175_lo)
meas tran ts_u175_lo when err_u175_lo=1m cross=last
let err_sgn_lo = abs(v(xlo.fg_sgn) - fin_sgn_lo)
meas tran ts_sgn_lo when err_sgn_lo=1m cross=last
let err_mag2_lo = abs(v(xlo.fg_mag2) - fin_mag2_lo)
meas tran ts_mag2_lo when err_mag2_lo=1m cross=last
let err_mag1_lo = abs(v(xlo.fg_mag1) - fin_mag1_lo)
meas tran ts_mag1_lo when err_mag1_lo=1m cross=last
let err_mag0_lo = abs(v(xlo.fg_mag0) - fin_mag0_lo)
meas tran ts_mag0_lo when err_mag0_lo=1m cross=last
let err_ea_hi = abs(v(xhi.fg_ea) - fin_ea_hi)
meas tran ts_ea_hi when err_ea_hi=1m cross=last
let err_u025_hi = abs(v(xhi.fg_u025) - fin_u025_hi)
meas tran ts_u025_hi when err_u025_hi=1m cross=last
let err_u075_hi = abs(v(xhi.fg_u075) - fin_u075_hi)
meas tran ts_u075_hi when err_u075_hi=1m cross=last
let err_u125_hi = abs(v(xhi.fg_u125) - fin_u125_hi)
meas tran ts_u125_hi when err_u125_hi=1m cross=last
let err_u175_hi = abs(v(xhi.fg_u175) - fin_u175_hi)
meas tran ts_u175_hi when err_u175_hi=1m cross=last
let err_sgn_hi = abs(v(xhi.fg_sgn) - fin_sgn_hi)
meas tran ts_sgn_hi when err_sgn_hi=1m cross=last
let err_mag2_hi = abs(v(xhi.fg_mag2) - fin_mag2_hi)
meas tran ts_mag2_hi when err_mag2_hi=1m cross=last
let err_mag1_hi = abs(v(xhi.fg_mag1) - fin_mag1_hi)
meas tran ts_mag1_hi when err_mag1_hi=1m cross=last
let err_mag0_hi = abs(v(xhi.fg_mag0) - fin_mag0_hi)
meas tran ts_mag0_hi when err_mag0_hi=1m cross=last
* ---- settling from the EN edge, ns -------------------------------------------
let settle_ea_lo   = ts_ea_lo*1e9
let settle_u025_lo = ts_u025_lo*1e9
let settle_u075_lo = ts_u075_lo*1e9
let settle_u125_lo = ts_u125_lo*1e9
let settle_u175_lo = ts_u175_lo*1e9
let settle_sgn_lo  = ts_sgn_lo*1e9
let settle_mag2_lo = ts_mag2_lo*1e9
let settle_mag1_lo = ts_mag1_lo*1e9
let settle_mag0_lo = ts_mag0_lo*1e9
let settle_ea_hi   = ts_ea_hi*1e9
let settle_u025_hi = ts_u025_hi*1e9
let settle_u075_hi = ts_u075_hi*1e9
let settle_u125_hi = ts_u125_hi*1e9
let settle_u175_hi = ts_u175_hi*1e9
let settle_sgn_hi  = ts_sgn_hi*1e9
let settle_mag2_hi = ts_mag2_hi*1e9
let settle_mag1_hi = ts_mag1_hi*1e9
let settle_mag0_hi = ts_mag0_hi*1e9
print settle_ea_lo settle_u025_lo settle_u075_lo settle_u125_lo settle_u175_lo settle_sgn_lo settle_mag2_lo settle_mag1_lo settle_mag0_lo
print settle_ea_hi settle_u025_hi settle_u075_hi settle_u125_hi settle_u175_hi settle_sgn_hi settle_mag2_hi settle_mag1_hi settle_mag0_hi
* worst of eighteen
compose settles values $&settle_ea_lo $&settle_u025_lo $&settle_u075_lo $&settle_u125_lo $&settle_u175_lo $&settle_sgn_lo $&settle_mag2_lo $&settle_mag1_lo $&settle_mag0_lo $&settle_ea_hi $&settle_u025_hi $&settle_u075_hi $&settle_u125_hi $&settle_u175_hi $&settle_sgn_hi $&settle_mag2_hi $&settle_mag1_hi $&settle_mag0_hi
let settle_ns = vecmax(settles)
print settle_ns
.endc
.end

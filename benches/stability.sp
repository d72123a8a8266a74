* ==============================================================================
* stability: AZ loop gain of each floating-gate stage
* ==============================================================================
.param vdd=1.8
.include loopgain.inc

* ---- supply and AZ-phase controls --------------------------------------------
vdd  vdd 0 {vdd}
vaz  az  0 {vdd}
vazb azb 0 0
vev  ev  0 0
vevb evb 0 {vdd}
ven  en  0 {vdd}
venb enb 0 0
vmid mid 0 {vdd/2}
vhi  hi  0 {vdd}

* ---- pre-stages --------------------------------------------------------------
* cw_fg: FG wiring of the drawn paths, extracted, lumped to VSS
* EA: D_EA into MAG1
rea_pa mid ea_pa 100k
cea_pa  ea_pa 0 2p
xea_arr fg_ea ea_pa 0 0 ls_arr_ea
xea fg_ea d_ea ea_db az azb ev evb en enb vdd 0 ls_fginv_pre
cw_fg_ea fg_ea 0 19.4f
cw_d_ea d_ea  0 10f
* AC injections, FG and OUT
iea_fg  0 fg_ea   dc 0 ac 1
iea_out 0 xea.out dc 0 ac 0

* U025: DB_U025 into MAG1
ru025_pa mid u025_pa 100k
cu025_pa   u025_pa 0 2p
ru025_pb mid u025_pb 100k
cu025_pb   u025_pb 0 2p
xu025_arr fg_u025 u025_pa u025_pb 0 0 ls_arr_u025
xu025 fg_u025 u025_d db_u025 az azb ev evb en enb vdd 0 ls_fginv_pre
cw_fg_u025 fg_u025 0 20.7f
cw_db_u025 db_u025 0 10f
iu025_fg  0 fg_u025   dc 0 ac 1
iu025_out 0 xu025.out dc 0 ac 0

* U075: D_U075 into MAG0
ru075_pa mid u075_pa 100k
cu075_pa  u075_pa 0 2p
ru075_pb mid u075_pb 100k
cu075_pb  u075_pb 0 2p
xu075_arr fg_u075 u075_pa u075_pb hi 0 ls_arr_u075
xu075 fg_u075 d_u075 u075_db az azb ev evb en enb vdd 0 ls_fginv_pre
cw_fg_u075 fg_u075 0 19.4f
cw_d_u075 d_u075  0 10f
iu075_fg  0 fg_u075   dc 0 ac 1
iu075_out 0 xu075.out dc 0 ac 0

* U125: DB_U125 into MAG0
ru125_pa mid u125_pa 100k
cu125_pa   u125_pa 0 2p
ru125_pb mid u125_pb 100k
cu125_pb   u125_pb 0 2p
xu125_arr fg_u125 u125_pa u125_pb 0 0 ls_arr_u125
xu125 fg_u125 u125_d db_u125 az azb ev evb en enb vdd 0 ls_fginv_pre
cw_fg_u125 fg_u125 0 19.4f
cw_db_u125 db_u125 0 10f
iu125_fg  0 fg_u125   dc 0 ac 1
iu125_out 0 xu125.out dc 0 ac 0

* U175: D_U175 into MAG2, MAG1, MAG0
ru175_pa mid u175_pa 100k
cu175_pa  u175_pa 0 2p
ru175_pb mid u175_pb 100k
cu175_pb  u175_pb 0 2p
xu175_arr fg_u175 u175_pa u175_pb hi 0 ls_arr_u175
xu175 fg_u175 d_u175 u175_db az azb ev evb en enb vdd 0 ls_fginv_pre
cw_fg_u175 fg_u175 0 19.4f
cw_d_u175 d_u175  0 10f
iu175_fg  0 fg_u175   dc 0 ac 1
iu175_out 0 xu175.out dc 0 ac 0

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
isgn_fg  0 fg_sgn   dc 0 ac 1
isgn_out 0 xsgn.out dc 0 ac 0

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
imag2_fg  0 fg_mag2   dc 0 ac 1
imag2_out 0 xmag2.out dc 0 ac 0

* MAG1
rmag1_pa mid mag1_pa 100k
cmag1_pa mag1_pa 0 2p
xmag1_arr fg_mag1 mag1_pa 0 d_ea db_u025 d_u175 0 ls_arr_mag1
xmag1 fg_mag1 mag1_q mag1_qb az azb ev evb en enb vdd 0 ls_fginv_main
cw_fg_mag1 fg_mag1 0 19.5f
xmag1_lq  mag1_q  0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xmag1_lqb mag1_qb 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
imag1_fg  0 fg_mag1   dc 0 ac 1
imag1_out 0 xmag1.out dc 0 ac 0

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
imag0_fg  0 fg_mag0   dc 0 ac 1
imag0_out 0 xmag0.out dc 0 ac 0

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
* ---- run 1: unit current into FG ---------------------------------------------
ac dec 20 1k 10g
* ---- run 2: unit current into OUT --------------------------------------------
alter iea_fg    ac = 0
alter iu025_fg  ac = 0
alter iu075_fg  ac = 0
alter iu125_fg  ac = 0
alter iu175_fg  ac = 0
alter isgn_fg   ac = 0
alter imag2_fg  ac = 0
alter imag1_fg  ac = 0
alter imag0_fg  ac = 0
alter iea_out   ac = 1
alter iu025_out ac = 1
alter iu075_out ac = 1
alter iu125_out ac = 1
alter iu175_out ac = 1
alter isgn_out  ac = 1
alter imag2_out ac = 1
alter imag1_out ac = 1
alter imag0_out ac = 1
ac dec 20 1k 10g
* ---- return ratio T ----------------------------------------------------------
let t_ea   = loopgain(ac1.v(fg_ea), ac1.v(xea.out), ac2.v(fg_ea), ac2.v(xea.out))
let t_u025 = loopgain(ac1.v(fg_u025), ac1.v(xu025.out), ac2.v(fg_u025), ac2.v(xu025.out))
let t_u075 = loopgain(ac1.v(fg_u075), ac1.v(xu075.out), ac2.v(fg_u075), ac2.v(xu075.out))
let t_u125 = loopgain(ac1.v(fg_u125), ac1.v(xu125.out), ac2.v(fg_u125), ac2.v(xu125.out))
let t_u175 = loopgain(ac1.v(fg_u175), ac1.v(xu175.out), ac2.v(fg_u175), ac2.v(xu175.out))
let t_sgn  = loopgain(ac1.v(fg_sgn), ac1.v(xsgn.out), ac2.v(fg_sgn), ac2.v(xsgn.out))
let t_mag2 = loopgain(ac1.v(fg_mag2), ac1.v(xmag2.out), ac2.v(fg_mag2), ac2.v(xmag2.out))
let t_mag1 = loopgain(ac1.v(fg_mag1), ac1.v(xmag1.out), ac2.v(fg_mag1), ac2.v(xmag1.out))
let t_mag0 = loopgain(ac1.v(fg_mag0), ac1.v(xmag0.out), ac2.v(fg_mag0), ac2.v(xmag0.out))
* |T|
let mag_ea   = mag(t_ea)
let mag_u025 = mag(t_u025)
let mag_u075 = mag(t_u075)
let mag_u125 = mag(t_u125)
let mag_u175 = mag(t_u175)
let mag_sgn  = mag(t_sgn)
let mag_mag2 = mag(t_mag2)
let mag_mag1 = mag(t_mag1)
let mag_mag0 = mag(t_mag0)
* phase of T, degrees
let ph_ea   = cph(t_ea)*180/pi
let ph_u025 = cph(t_u025)*180/pi
let ph_u075 = cph(t_u075)*180/pi
let ph_u125 = cph(t_u125)*180/pi
let ph_u175 = cph(t_u175)*180/pi
let ph_sgn  = cph(t_sgn)*180/pi
let ph_mag2 = cph(t_mag2)*180/pi
let ph_mag1 = cph(t_mag1)*180/pi
let ph_mag0 = cph(t_mag0)*180/pi
* ---- gain at 1 kHz -----------------------------------------------------------
let a0_ea   = mag_ea[0]
let a0_u025 = mag_u025[0]
let a0_u075 = mag_u075[0]
let a0_u125 = mag_u125[0]
let a0_u175 = mag_u175[0]
let a0_sgn  = mag_sgn[0]
let a0_mag2 = mag_mag2[0]
let a0_mag1 = mag_mag1[0]
let a0_mag0 = mag_mag0[0]
print a0_ea a0_u025 a0_u075 a0_u125 a0_u175 a0_sgn a0_mag2 a0_mag1 a0_mag0
* ---- unity-gain frequency and phase ------------------------------------------
meas ac fu_ea   when mag_ea=1   fall=1
meas ac fu_u025 when mag_u025=1 fall=1
meas ac fu_u075 when mag_u075=1 fall=1
meas ac fu_u125 when mag_u125=1 fall=1
meas ac fu_u175 when mag_u175=1 fall=1
meas ac fu_sgn  when mag_sgn=1  fall=1
meas ac fu_mag2 when mag_mag2=1 fall=1
meas ac fu_mag1 when mag_mag1=1 fall=1
meas ac fu_mag0 when mag_mag0=1 fall=1
meas ac phu_ea   find ph_ea   when mag_ea=1   fall=1
meas ac phu_u025 find ph_u025 when mag_u025=1 fall=1
meas ac phu_u075 find ph_u075 when mag_u075=1 fall=1
meas ac phu_u125 find ph_u125 when mag_u125=1 fall=1
meas ac phu_u175 find ph_u175 when mag_u175=1 fall=1
meas ac phu_sgn  find ph_sgn  when mag_sgn=1  fall=1
meas ac phu_mag2 find ph_mag2 when mag_mag2=1 fall=1
meas ac phu_mag1 find ph_mag1 when mag_mag1=1 fall=1
meas ac phu_mag0 find ph_mag0 when mag_mag0=1 fall=1
* ---- phase margin ------------------------------------------------------------
let pm_ea   = 180 + phu_ea
let pm_u025 = 180 + phu_u025
let pm_u075 = 180 + phu_u075
let pm_u125 = 180 + phu_u125
let pm_u175 = 180 + phu_u175
let pm_sgn  = 180 + phu_sgn
let pm_mag2 = 180 + phu_mag2
let pm_mag1 = 180 + phu_mag1
let pm_mag0 = 180 + phu_mag0
print pm_ea pm_u025 pm_u075 pm_u125 pm_u175 pm_sgn pm_mag2 pm_mag1 pm_mag0
* worst stage
compose pms values $&pm_ea $&pm_u025 $&pm_u075 $&pm_u125 $&pm_u175 $&pm_sgn $&pm_mag2 $&pm_mag1 $&pm_mag0
let pm_deg = vecmin(pms)
print pm_deg
.endc
.end

* ==============================================================================
* model3_steps: trip, injection, gain and pull-back, three-pin stages
* ==============================================================================
.param vdd=1.8 d1=0.1 d2=0.2

* ---- supply ------------------------------------------------------------------
vdd  vdd  0 {vdd}
vlo  lo   0 0

* ---- phases: flop-like edges into the real drivers ---------------------------
* four decodes, 2.2 us apart
ven  en_i 0 pwl(0 0 5n 0 5.3n {vdd})
vaz  az_i 0 pwl(0 {vdd}
+ 1.3u {vdd}  1.3003u 0  1.75u 0  1.7503u {vdd}
+ 3.5u {vdd}  3.5003u 0  3.95u 0  3.9503u {vdd}
+ 5.7u {vdd}  5.7003u 0  6.15u 0  6.1503u {vdd}
+ 7.9u {vdd}  7.9003u 0  8.35u 0  8.3503u {vdd})
* EV 100 ns after AZ opens, 400 ns long
vev  ev_i 0 pwl(0 0
+ 1.4u 0  1.4003u {vdd}  1.8u {vdd}  1.8003u 0
+ 3.6u 0  3.6003u {vdd}  4.0u {vdd}  4.0003u 0
+ 5.8u 0  5.8003u {vdd}  6.2u {vdd}  6.2003u 0
+ 8.0u 0  8.0003u {vdd}  8.4u {vdd}  8.4003u 0)
xph  en_i lo lo az_i ev_i lo en enb relb smp smpb az azb ev evb lat latb cp cn vdd 0 ls_phase
* phase-line wiring, as in the decoder
cw_en  en  0 60f
cw_enb enb 0 60f
cw_az  az  0 60f
cw_azb azb 0 60f
cw_ev  ev  0 60f
cw_evb evb 0 60f
cw_cp  cp  0 60f
cw_cn  cn  0 60f

* ---- plate drives: (b + s) * VDD in EV, b * VDD otherwise, through 2 kOhm ----
.subckt ls_model3_drive out vdd b=0.5 s0=0 s1=0 s2=0 s3=0
vs  in 0 pwl(0 {b*vdd}
+ 1.4u {b*vdd}  1.402u {(b+s0)*vdd}  1.8u {(b+s0)*vdd}  1.802u {b*vdd}
+ 3.6u {b*vdd}  3.602u {(b+s1)*vdd}  4.0u {(b+s1)*vdd}  4.002u {b*vdd}
+ 5.8u {b*vdd}  5.802u {(b+s2)*vdd}  6.2u {(b+s2)*vdd}  6.202u {b*vdd}
+ 8.0u {b*vdd}  8.002u {(b+s3)*vdd}  8.4u {(b+s3)*vdd}  8.402u {b*vdd})
* sampler or line-driver on-resistance
rs  in out 2k
.ends ls_model3_drive

* ---- one stage of each circuit -----------------------------------------------
* one line steps g * (d1, d2, -d1, -d2): FG about +-55, +-110 mV
* others at AZ levels: pins mid, CP and D low, CN and DB high
* B025 also for the other 15-unit pre-stages, MAG0 for MAG1

* B025, pre, 15 units
xb025     fg_b025 d_b025 db_b025 az azb ev evb en enb vdd 0 ls_fginv_pre
xa_b025   fg_b025 b025_b_l b025_cp 0 ls3_arr_b025
xdb025bl  b025_b_l  vdd ls_model3_drive s0={1.2*d1} s1={1.2*d2} s2={-1.2*d1} s3={-1.2*d2}
xdb025cp  b025_cp   vdd ls_model3_drive b=0
* four main-stage units and wiring
co_b025d  d_b025  0 53f
co_b025db db_b025 0 53f

* ABC075, pre, 16 units
xabc075     fg_abc075 d_abc075 db_abc075 az azb ev evb en enb vdd 0 ls_fginv_pre
xa_abc075   fg_abc075 abc075_a_h abc075_b_l abc075_c_l abc075_cn 0 ls3_arr_abc075
xdabc075ah  abc075_a_h vdd ls_model3_drive s0={1.3*d1} s1={1.3*d2} s2={-1.3*d1} s3={-1.3*d2}
xdabc075bl  abc075_b_l vdd ls_model3_drive
xdabc075cl  abc075_c_l vdd ls_model3_drive
xdabc075cn  abc075_cn  vdd ls_model3_drive b=1
co_abc075d  d_abc075  0 53f
co_abc075db db_abc075 0 53f

* SGN, main, 22 units
xsgn        fg_sgn q_sgn qb_sgn az azb ev evb en enb vdd 0 ls_fginv_main
xa_sgn      fg_sgn sgn_cn sgn_db_b075 sgn_d_ab075 sgn_d_ab125 sgn_db_bc025 sgn_d_abc125 0 ls3_arr_sgn
xdsgncn     sgn_cn      vdd ls_model3_drive b=1
xdsgndbb075 sgn_db_b075 vdd ls_model3_drive s0={1.75*d1} s1={1.75*d2} s2={-1.75*d1} s3={-1.75*d2}
xdsgndab075 sgn_d_ab075 vdd ls_model3_drive b=0
xdsgndab125 sgn_d_ab125 vdd ls_model3_drive b=0
xdsgndbbc25 sgn_db_bc025 vdd ls_model3_drive b=1
xdsgndabc125 sgn_d_abc125 vdd ls_model3_drive b=0
* latch input
cw_qsgn     q_sgn 0 5f

* MAG3, main, 17 units
xmag3       fg_mag3 q_mag3 qb_mag3 az azb ev evb en enb vdd 0 ls_fginv_main
xa_mag3     fg_mag3 mag3_a_l mag3_cp mag3_db_b075 mag3_d_ab125 mag3_d_ab175 0 ls3_arr_mag3
xdmag3al    mag3_a_l     vdd ls_model3_drive s0={1.4*d1} s1={1.4*d2} s2={-1.4*d1} s3={-1.4*d2}
xdmag3cp    mag3_cp      vdd ls_model3_drive b=0
xdmag3dbb75 mag3_db_b075 vdd ls_model3_drive b=1
xdmag3dab125 mag3_d_ab125 vdd ls_model3_drive b=0
xdmag3dab175 mag3_d_ab175 vdd ls_model3_drive b=0
cw_qmag3    qb_mag3 0 5f

* MAG2, main, 26 units
xmag2       fg_mag2 q_mag2 qb_mag2 az azb ev evb en enb vdd 0 ls_fginv_main
xa_mag2     fg_mag2 mag2_cn mag2_d_b025 mag2_db_b075 mag2_db_ab075 mag2_d_ab125 mag2_d_abc075
+           mag2_db_abc225 0 ls3_arr_mag2
xdmag2cn    mag2_cn       vdd ls_model3_drive b=1
xdmag2db025 mag2_d_b025   vdd ls_model3_drive s0={2.1*d1} s1={2.1*d2} s2={-2.1*d1} s3={-2.1*d2}
xdmag2dbb75 mag2_db_b075  vdd ls_model3_drive b=1
xdmag2dbab75 mag2_db_ab075 vdd ls_model3_drive b=1
xdmag2dab125 mag2_d_ab125 vdd ls_model3_drive b=0
xdmag2dabc75 mag2_d_abc075 vdd ls_model3_drive b=0
xdmag2dbabc2 mag2_db_abc225 vdd ls_model3_drive b=1
cw_qmag2    q_mag2 0 5f

* MAG0, main, 25 units
xmag0       fg_mag0 q_mag0 qb_mag0 az azb ev evb en enb vdd 0 ls_fginv_main
xa_mag0     fg_mag0 mag0_c_l mag0_cn mag0_db_ab075 mag0_db_ab125 mag0_db_ab175 mag0_d_ac025
+           mag0_d_bc025 mag0_db_abc075 mag0_d_abc125 mag0_d_abc225 0 ls3_arr_mag0
xdmag0cl    mag0_c_l       vdd ls_model3_drive s0={2.0*d1} s1={2.0*d2} s2={-2.0*d1} s3={-2.0*d2}
xdmag0cn    mag0_cn        vdd ls_model3_drive b=1
xdmag0dbab75 mag0_db_ab075 vdd ls_model3_drive b=1
xdmag0dbab25 mag0_db_ab125 vdd ls_model3_drive b=1
xdmag0dbab17 mag0_db_ab175 vdd ls_model3_drive b=1
xdmag0dac025 mag0_d_ac025  vdd ls_model3_drive b=0
xdmag0dbc025 mag0_d_bc025  vdd ls_model3_drive b=0
xdmag0dbabc7 mag0_db_abc075 vdd ls_model3_drive b=1
xdmag0dabc12 mag0_d_abc125 vdd ls_model3_drive b=0
xdmag0dabc22 mag0_d_abc225 vdd ls_model3_drive b=0
cw_qmag0    q_mag0 0 5f

* ---- the other eleven stages: phase-line loads as in the decoder -------------
* circuits as above, plates held, FGs not read
vmid  mid 0 {0.5*vdd}
vhi   hi  0 {vdd}
xb075     fg_b075   d_b075   db_b075   az azb ev evb en enb vdd 0 ls_fginv_pre
xa_b075   fg_b075   mid hi 0                                ls3_arr_b075
xab075    fg_ab075  d_ab075  db_ab075  az azb ev evb en enb vdd 0 ls_fginv_pre
xa_ab075  fg_ab075  mid mid hi 0                            ls3_arr_ab075
xab125    fg_ab125  d_ab125  db_ab125  az azb ev evb en enb vdd 0 ls_fginv_pre
xa_ab125  fg_ab125  mid mid lo 0                            ls3_arr_ab125
xab175    fg_ab175  d_ab175  db_ab175  az azb ev evb en enb vdd 0 ls_fginv_pre
xa_ab175  fg_ab175  mid mid hi 0                            ls3_arr_ab175
xac025    fg_ac025  d_ac025  db_ac025  az azb ev evb en enb vdd 0 ls_fginv_pre
xa_ac025  fg_ac025  mid mid lo 0                            ls3_arr_ac025
xac175    fg_ac175  d_ac175  db_ac175  az azb ev evb en enb vdd 0 ls_fginv_pre
xa_ac175  fg_ac175  mid mid hi 0                            ls3_arr_ac175
xbc025    fg_bc025  d_bc025  db_bc025  az azb ev evb en enb vdd 0 ls_fginv_pre
xa_bc025  fg_bc025  mid mid lo 0                            ls3_arr_bc025
xbc175    fg_bc175  d_bc175  db_bc175  az azb ev evb en enb vdd 0 ls_fginv_pre
xa_bc175  fg_bc175  mid mid hi 0                            ls3_arr_bc175
xabc125   fg_abc125 d_abc125 db_abc125 az azb ev evb en enb vdd 0 ls_fginv_pre
xa_abc125 fg_abc125 mid mid mid lo 0                        ls3_arr_abc125
xabc225   fg_abc225 d_abc225 db_abc225 az azb ev evb en enb vdd 0 ls_fginv_pre
xa_abc225 fg_abc225 mid mid mid lo 0                        ls3_arr_abc225
xmag1     fg_mag1   q_mag1   qb_mag1   az azb ev evb en enb vdd 0 ls_fginv_main
xa_mag1   fg_mag1   hi hi lo hi lo lo hi lo hi 0            ls3_arr_mag1
cw_qmag1  qb_mag1 0 5f

* ---- blocks ------------------------------------------------------------------
.include ../ip/ls_phase.spice
.include ../ip/ls_fginv_core.spice
.include ../ip/ls_fginv_pre.spice
.include ../ip/ls_fginv_main.spice
.include ../ip/arrays/ls3_arr_b025.spice
.include ../ip/arrays/ls3_arr_abc075.spice
.include ../ip/arrays/ls3_arr_sgn.spice
.include ../ip/arrays/ls3_arr_mag3.spice
.include ../ip/arrays/ls3_arr_mag2.spice
.include ../ip/arrays/ls3_arr_mag0.spice
.include ../ip/arrays/ls3_arr_b075.spice
.include ../ip/arrays/ls3_arr_ab075.spice
.include ../ip/arrays/ls3_arr_ab125.spice
.include ../ip/arrays/ls3_arr_ab175.spice
.include ../ip/arrays/ls3_arr_ac025.spice
.include ../ip/arrays/ls3_arr_ac175.spice
.include ../ip/arrays/ls3_arr_bc025.spice
.include ../ip/arrays/ls3_arr_bc175.spice
.include ../ip/arrays/ls3_arr_abc125.spice
.include ../ip/arrays/ls3_arr_abc225.spice
.include ../ip/arrays/ls3_arr_mag1.spice

.control
save v(fg_b025) v(fg_abc075) v(fg_sgn) v(fg_mag3) v(fg_mag2) v(fg_mag0)
+ v(b025_b_l) v(b025_cp)
+ v(abc075_a_h) v(abc075_b_l) v(abc075_c_l) v(abc075_cn)
+ v(sgn_cn) v(sgn_db_b075) v(sgn_d_ab075) v(sgn_d_ab125) v(sgn_db_bc025) v(sgn_d_abc125)
+ v(mag3_a_l) v(mag3_cp) v(mag3_db_b075) v(mag3_d_ab125) v(mag3_d_ab175)
+ v(mag2_cn) v(mag2_d_b025) v(mag2_db_b075) v(mag2_db_ab075) v(mag2_d_ab125) v(mag2_d_abc075)
+ v(mag2_db_abc225)
+ v(mag0_c_l) v(mag0_cn) v(mag0_db_ab075) v(mag0_db_ab125) v(mag0_db_ab175) v(mag0_d_ac025)
+ v(mag0_d_bc025) v(mag0_db_abc075) v(mag0_d_abc125) v(mag0_d_abc225)
tran 0.5n 8.8u
* ---- FG before AZ opens, 40 ns after, at the close of LAT --------------------
foreach k 0 1 2 3
  let tb = $k * 2.2u + 1.2995u
  let ta = $k * 2.2u + 1.34u
  let te = $k * 2.2u + 1.7u
  foreach st fg_b025 fg_abc075 fg_sgn fg_mag3 fg_mag2 fg_mag0
    meas tran vb find v($st) at=$&tb
    meas tran va find v($st) at=$&ta
    meas tran ve find v($st) at=$&te
    echo "step $st $k $&vb $&va $&ve"
  end
  foreach ln b025_b_l b025_cp abc075_a_h abc075_b_l abc075_c_l abc075_cn sgn_cn sgn_db_b075 sgn_d_ab075 sgn_d_ab125 sgn_db_bc025 sgn_d_abc125 mag3_a_l mag3_cp mag3_db_b075 mag3_d_ab125 mag3_d_ab175 mag2_cn mag2_d_b025 mag2_db_b075 mag2_db_ab075 mag2_d_ab125 mag2_d_abc075 mag2_db_abc225 mag0_c_l mag0_cn mag0_db_ab075 mag0_db_ab125 mag0_db_ab175 mag0_d_ac025 mag0_d_bc025 mag0_db_abc075 mag0_d_abc125 mag0_d_abc225
    meas tran vb find v($ln) at=$&tb
    meas tran ve find v($ln) at=$&te
    echo "line $ln $k $&vb $&ve"
  end
end
.endc
.end

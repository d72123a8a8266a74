* ==============================================================================
* ls_core3: three-pin analog decoder, every block as transistors
* ==============================================================================

* ---- blocks ------------------------------------------------------------------
.include ls_sampler.spice
.include ls_latch.spice
.include ls_phase.spice
.include ls_fginv_core.spice
.include ls_fginv_pre.spice
.include ls_fginv_main.spice
.include arrays/ls3_arr_b025.spice
.include arrays/ls3_arr_b075.spice
.include arrays/ls3_arr_ab075.spice
.include arrays/ls3_arr_ab125.spice
.include arrays/ls3_arr_ab175.spice
.include arrays/ls3_arr_ac025.spice
.include arrays/ls3_arr_ac175.spice
.include arrays/ls3_arr_bc025.spice
.include arrays/ls3_arr_bc175.spice
.include arrays/ls3_arr_abc075.spice
.include arrays/ls3_arr_abc125.spice
.include arrays/ls3_arr_abc225.spice
.include arrays/ls3_arr_sgn.spice
.include arrays/ls3_arr_mag3.spice
.include arrays/ls3_arr_mag2.spice
.include arrays/ls3_arr_mag1.spice
.include arrays/ls3_arr_mag0.spice

.subckt ls_core3 PA PB PC en_i rel_i smp_i az_i ev_i lat_i SGN MAG3 MAG2 MAG1 MAG0 VDD VSS

* ---- phase drivers -----------------------------------------------------------
* two in parallel: one alone skews EV 0.72 ns at ss_cold, 1.08 ns with wiring doubled
xph0 en_i rel_i smp_i az_i ev_i lat_i en enb relb smp smpb az azb ev evb lat latb cp cn VDD VSS ls_phase
xph1 en_i rel_i smp_i az_i ev_i lat_i en enb relb smp smpb az azb ev evb lat latb cp cn VDD VSS ls_phase

* ---- samplers ----------------------------------------------------------------
* L bus to VSS, H bus to VDD
xsal PA pa_l smp smpb ev evb relb VSS VDD VSS ls_sampler
xsah PA pa_h smp smpb ev evb relb VDD VDD VSS ls_sampler
xsbl PB pb_l smp smpb ev evb relb VSS VDD VSS ls_sampler
xsbh PB pb_h smp smpb ev evb relb VDD VDD VSS ls_sampler
xscl PC pc_l smp smpb ev evb relb VSS VDD VSS ls_sampler
xsch PC pc_h smp smpb ev evb relb VDD VDD VSS ls_sampler

* ---- pre-stages: one pin ------------------------------------------------------
* B025: B >= 0
xb025     fg_b025   d_b025   db_b025   az azb ev evb en enb VDD VSS ls_fginv_pre
xa_b025   fg_b025   pb_l cp VSS                                   ls3_arr_b025
* B075: B = 1
xb075     fg_b075   d_b075   db_b075   az azb ev evb en enb VDD VSS ls_fginv_pre
xa_b075   fg_b075   pb_h cn VSS                                   ls3_arr_b075

* ---- pre-stages: two pins ----------------------------------------------------
* AB075: A+B >= 0
xab075    fg_ab075  d_ab075  db_ab075  az azb ev evb en enb VDD VSS ls_fginv_pre
xa_ab075  fg_ab075  pa_h pb_l cn VSS                              ls3_arr_ab075
* AB125: A+B >= 1
xab125    fg_ab125  d_ab125  db_ab125  az azb ev evb en enb VDD VSS ls_fginv_pre
xa_ab125  fg_ab125  pa_h pb_l cp VSS                              ls3_arr_ab125
* AB175: A+B = 2
xab175    fg_ab175  d_ab175  db_ab175  az azb ev evb en enb VDD VSS ls_fginv_pre
xa_ab175  fg_ab175  pa_h pb_h cn VSS                              ls3_arr_ab175
* AC025: A+C >= -1
xac025    fg_ac025  d_ac025  db_ac025  az azb ev evb en enb VDD VSS ls_fginv_pre
xa_ac025  fg_ac025  pa_l pc_l cp VSS                              ls3_arr_ac025
* AC175: A+C = 2
xac175    fg_ac175  d_ac175  db_ac175  az azb ev evb en enb VDD VSS ls_fginv_pre
xa_ac175  fg_ac175  pa_h pc_h cn VSS                              ls3_arr_ac175
* BC025: B+C >= -1
xbc025    fg_bc025  d_bc025  db_bc025  az azb ev evb en enb VDD VSS ls_fginv_pre
xa_bc025  fg_bc025  pb_l pc_l cp VSS                              ls3_arr_bc025
* BC175: B+C = 2
xbc175    fg_bc175  d_bc175  db_bc175  az azb ev evb en enb VDD VSS ls_fginv_pre
xa_bc175  fg_bc175  pb_h pc_h cn VSS                              ls3_arr_bc175

* ---- pre-stages: three pins --------------------------------------------------
* ABC075: A+B+C >= -1
xabc075   fg_abc075 d_abc075 db_abc075 az azb ev evb en enb VDD VSS ls_fginv_pre
xa_abc075 fg_abc075 pa_h pb_l pc_l cn VSS                         ls3_arr_abc075
* ABC125: A+B+C >= 0
xabc125   fg_abc125 d_abc125 db_abc125 az azb ev evb en enb VDD VSS ls_fginv_pre
xa_abc125 fg_abc125 pa_h pb_l pc_l cp VSS                         ls3_arr_abc125
* ABC225: A+B+C >= 2
xabc225   fg_abc225 d_abc225 db_abc225 az azb ev evb en enb VDD VSS ls_fginv_pre
xa_abc225 fg_abc225 pa_h pb_h pc_l cp VSS                         ls3_arr_abc225

* ---- main stages -------------------------------------------------------------
* SGN: v < 0, latched from Q
xsgn      fg_sgn    q_sgn    qb_sgn    az azb ev evb en enb VDD VSS ls_fginv_main
xa_sgn    fg_sgn    cn db_b075 d_ab075 d_ab125 db_bc025 d_abc125 VSS ls3_arr_sgn
* MAG3: |v| >= 8, latched from QB
xmag3     fg_mag3   q_mag3   qb_mag3   az azb ev evb en enb VDD VSS ls_fginv_main
xa_mag3   fg_mag3   pa_l cp db_b075 d_ab125 d_ab175 VSS          ls3_arr_mag3
* MAG2: |v| in 4..7, 12, 13, latched from Q
xmag2     fg_mag2   q_mag2   qb_mag2   az azb ev evb en enb VDD VSS ls_fginv_main
xa_mag2   fg_mag2   cn d_b025 db_b075 db_ab075 d_ab125 d_abc075 db_abc225 VSS ls3_arr_mag2
* MAG1: |v| in 2, 3, 6, 7, 10, 11, latched from QB
xmag1     fg_mag1   q_mag1   qb_mag1   az azb ev evb en enb VDD VSS ls_fginv_main
xa_mag1   fg_mag1   cn db_b025 d_b075 db_ac025 d_ac175 d_bc025 db_bc175 d_abc075 db_abc225 VSS ls3_arr_mag1
* MAG0: v odd, latched from Q
xmag0     fg_mag0   q_mag0   qb_mag0   az azb ev evb en enb VDD VSS ls_fginv_main
xa_mag0   fg_mag0   pc_l cn db_ab075 db_ab125 db_ab175 d_ac025 d_bc025 db_abc075 d_abc125 d_abc225 VSS ls3_arr_mag0

* ---- output latches ----------------------------------------------------------
xlsgn  q_sgn   lat latb SGN  sgn_b  VDD VSS ls_latch
xlmag3 qb_mag3 lat latb MAG3 mag3_b VDD VSS ls_latch
xlmag2 q_mag2  lat latb MAG2 mag2_b VDD VSS ls_latch
xlmag1 qb_mag1 lat latb MAG1 mag1_b VDD VSS ls_latch
xlmag0 q_mag0  lat latb MAG0 mag0_b VDD VSS ls_latch

* ---- estimated wire loads ----------------------------------------------------
* plate buses, 500 um metal2
cw_pal pa_l VSS 50f
cw_pah pa_h VSS 50f
cw_pbl pb_l VSS 50f
cw_pbh pb_h VSS 50f
cw_pcl pc_l VSS 50f
cw_pch pc_h VSS 50f
* phase lines, 700 um metal1
cw_en   en   VSS 60f
cw_enb  enb  VSS 60f
cw_relb relb VSS 60f
cw_smp  smp  VSS 60f
cw_smpb smpb VSS 60f
cw_az   az   VSS 60f
cw_azb  azb  VSS 60f
cw_ev   ev   VSS 60f
cw_evb  evb  VSS 60f
cw_lat  lat  VSS 60f
cw_latb latb VSS 60f
cw_cp   cp   VSS 60f
cw_cn   cn   VSS 60f
* pre-stage lines to the main stages, 200 um metal2
cw_db_b025   db_b025   VSS 16f
cw_d_b025    d_b025    VSS 16f
cw_db_b075   db_b075   VSS 16f
cw_d_b075    d_b075    VSS 16f
cw_db_ab075  db_ab075  VSS 16f
cw_d_ab075   d_ab075   VSS 16f
cw_db_ab125  db_ab125  VSS 16f
cw_d_ab125   d_ab125   VSS 16f
cw_db_ab175  db_ab175  VSS 16f
cw_d_ab175   d_ab175   VSS 16f
cw_db_ac025  db_ac025  VSS 16f
cw_d_ac025   d_ac025   VSS 16f
cw_d_ac175   d_ac175   VSS 16f
cw_db_bc025  db_bc025  VSS 16f
cw_d_bc025   d_bc025   VSS 16f
cw_db_bc175  db_bc175  VSS 16f
cw_db_abc075 db_abc075 VSS 16f
cw_d_abc075  d_abc075  VSS 16f
cw_d_abc125  d_abc125  VSS 16f
cw_db_abc225 db_abc225 VSS 16f
cw_d_abc225  d_abc225  VSS 16f
* main outputs to their latches
cw_qsgn   q_sgn   VSS 5f
cw_qmag3  qb_mag3 VSS 5f
cw_qmag2  q_mag2  VSS 5f
cw_qmag1  qb_mag1 VSS 5f
cw_qmag0  q_mag0  VSS 5f
.ends ls_core3

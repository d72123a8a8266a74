* ==============================================================================
* model_core_flat: a flat core cut down to EA, MAG1 and MAG0
* ==============================================================================
* ls_core, extracted by Magic
.subckt ls_core PA PB en_i rel_i smp_i az_i ev_i lat_i SGN MAG2 MAG1 MAG0 VDD VSS
* ---- EA: 4 A_L, 1 CP, 2 VSS; gates x8 x9, reset switch x10 ----
X0 xmsb_fg_ea pa_l sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 pa_l xmsb_fg_ea sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 xmsb_fg_ea pa_l sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 xmsb_fg_ea pa_l sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 xmsb_fg_ea cp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 xmsb_fg_ea VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 VSS xmsb_fg_ea sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 VSS xmsb_fg_ea xmsb_xea_out VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.42 l=0.5
X9 xmsb_xea_xc_vp xmsb_fg_ea xmsb_xea_out VDD sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.42 l=0.5
X10 xmsb_xea_out az xmsb_fg_ea VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=0.42 l=0.15
Cw0 VSS xmsb_fg_ea 1.4e-14
Cw1 pa_l xmsb_fg_ea 3.5e-15
Cw2 cp xmsb_fg_ea 9e-16
Cw3 xmsb_fg_ea xmsb_xea_out 1.2e-16
Cw4 xmsb_d_ea xmsb_fg_ea 5e-17
Cw5 az xmsb_fg_ea 2e-17
* ---- MAG1: 1 A_L, 1 CP, 2 D_EA, 1 DB_U025, 1 D_U175 ----
X11 xmsb_fg_mag1 pa_l sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X12 xmsb_fg_mag1 cp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X13 xmsb_fg_mag1 xmsb_d_ea sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X14 xmsb_d_ea xmsb_fg_mag1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X15 xmsb_fg_mag1 xmsb_db_u025 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X16 xmsb_fg_mag1 d_u175 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X17 VSS xmsb_fg_mag1 xmsb_xmag1_out VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.42 l=0.5
X18 xmsb_xmag1_xc_vp xmsb_fg_mag1 xmsb_xmag1_out VDD sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.42 l=0.5
Cw6 xmsb_d_ea xmsb_fg_mag1 3.4e-15
Cw7 d_u175 xmsb_fg_mag1
+ 1.7e-15
Cw8 ev xmsb_fg_mag1 1e-17
Cw9 q_mag1 xmsb_fg_mag1 5e-17
* ---- MAG0: 1 A_L, 1 B_L, 1 CP, 2 D_U075, 1 DB_U125, 1 D_U175 ----
X19 xlsb_fg_mag0 pa_l sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X20 xlsb_fg_mag0 pb_l sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X21 xlsb_fg_mag0 cp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X22 xlsb_fg_mag0 xlsb_d_u075 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X23 xlsb_fg_mag0 xlsb_d_u075 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X24 xlsb_fg_mag0 xlsb_db_u125 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X25 xlsb_fg_mag0 d_u175 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X26 VSS xlsb_fg_mag0 xlsb_xmag0_out VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.42 l=0.5
X27 xlsb_xmag0_xc_vp xlsb_fg_mag0 xlsb_xmag0_out VDD sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.42 l=0.5
Cw10 xlsb_d_u075 xlsb_fg_mag0 4.3e-15
Cw11 pb_h xlsb_fg_mag0 2e-16
Cw12 d_u175 xlsb_fg_mag0 3.5e-15
Cw13 xlsb_fg_mag0 az 3e-17
* ---- lines: wiring to VSS and to each other ----
Cw14 en VSS 9.8e-14
Cw15 enb VSS 1.35e-13
Cw16 relb VSS 8.4e-14
Cw17 smp VSS 8.2e-14
Cw18 smpb VSS 8.6e-14
Cw19 az VSS 7e-14
Cw20 azb VSS 7.8e-14
Cw21 az azb 2e-15
Cw22 ev VSS 1.4e-13
Cw23 evb VSS 1.23e-13
Cw24 lat VSS 4.8e-14
Cw25 latb VSS 4e-14
Cw26 cp VSS 1.5e-13
Cw27 cn VSS 5.6e-14
Cw28 d_u175 VSS 1.6e-13
Cw29 q_mag0 VSS 3e-14
Cw30 qb_sgn VSS 3.5e-14
Cw31 qb_mag2 VSS 3e-14
Cw32 q_mag1 VSS 1.1e-14
.ends ls_core

* ==============================================================================
* ls_msb_path: SGN, MAG2, MAG1 with pre-stages EA, U025 (hand-written)
* ==============================================================================
* Drawn by layout/ls_path.py; wiring loads come from its extraction.
.subckt ls_msb_path PA_L PB_L PB_H CP AZ AZB EV EVB EN ENB D_U175 SGN MAG2 MAG1 VDD VSS

* ---- EA: A >= 0, D to MAG1 (+4) ---------------------------------------------
xea    fg_ea   d_ea    db_ea   AZ AZB EV EVB EN ENB VDD VSS ls_fginv_pre
xaea   fg_ea   PA_L CP VSS                                   ls_arr_ea

* ---- U025: A+B >= -1, DB to MAG1 (-2) ---------------------------------------
xu025  fg_u025 d_u025  db_u025 AZ AZB EV EVB EN ENB VDD VSS ls_fginv_pre
xau025 fg_u025 PA_L PB_L CP VSS                              ls_arr_u025

* ---- SGN: v < 0, latched from QB --------------------------------------------
xsgn   fg_sgn  q_sgn   SGN     AZ AZB EV EVB EN ENB VDD VSS ls_fginv_main
xasgn  fg_sgn  PA_L PB_H CP VSS                              ls_arr_sgn

* ---- MAG2: |v| = 4, latched from QB -----------------------------------------
xmag2  fg_mag2 q_mag2  MAG2    AZ AZB EV EVB EN ENB VDD VSS ls_fginv_main
xamag2 fg_mag2 PA_L PB_L CP D_U175 VSS                       ls_arr_mag2

* ---- MAG1: |v| in {2, 3} ----------------------------------------------------
xmag1  fg_mag1 MAG1    mag1_b  AZ AZB EV EVB EN ENB VDD VSS ls_fginv_main
xamag1 fg_mag1 PA_L CP d_ea db_u025 D_U175 VSS               ls_arr_mag1
.ends ls_msb_path

* ==============================================================================
* ls_lsb_path: MAG0 with pre-stages U075, U125, U175 (hand-written)
* ==============================================================================
* Drawn by layout/ls_path.py; wiring loads come from its extraction.
.subckt ls_lsb_path PA_L PA_H PB_L PB_H CP CN AZ AZB EV EVB EN ENB D_U175 MAG0 VDD VSS

* ---- U075: A+B >= 0, D to MAG0 (-5) -----------------------------------------
xu075  fg_u075 d_u075  db_u075 AZ AZB EV EVB EN ENB VDD VSS ls_fginv_pre
xa075  fg_u075 PA_L PB_H CN VSS                              ls_arr_u075

* ---- U125: A+B >= 1, DB to MAG0 (+1) ----------------------------------------
xu125  fg_u125 d_u125  db_u125 AZ AZB EV EVB EN ENB VDD VSS ls_fginv_pre
xa125  fg_u125 PA_H PB_L CP VSS                              ls_arr_u125

* ---- U175: A+B = 2, D to MAG0 (-4), MAG2, MAG1 ------------------------------
xu175  fg_u175 D_U175  db_u175 AZ AZB EV EVB EN ENB VDD VSS ls_fginv_pre
xa175  fg_u175 PA_H PB_H CN VSS                              ls_arr_u175

* ---- MAG0: v odd ------------------------------------------------------------
xmag0  fg_mag0 MAG0    mag0_b  AZ AZB EV EVB EN ENB VDD VSS ls_fginv_main
xamag0 fg_mag0 PA_L PB_L CP d_u075 db_u125 D_U175 VSS        ls_arr_mag0
.ends ls_lsb_path

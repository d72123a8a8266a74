* ==============================================================================
* model3_noise: FG noise in the AZ loop, three-pin stages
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

* ---- one stage of each circuit, plates at their AZ levels --------------------
* pins mid, CP and D low, CN and DB high
xb025     fg_b025   d_b025   db_b025   az azb ev evb en enb vdd 0 ls_fginv_pre
xa_b025   fg_b025   mid lo 0                                ls3_arr_b025
co_b025d  d_b025    0 53f
co_b025db db_b025   0 53f
xabc075   fg_abc075 d_abc075 db_abc075 az azb ev evb en enb vdd 0 ls_fginv_pre
xa_abc075 fg_abc075 mid mid mid hi 0                        ls3_arr_abc075
co_abc075d  d_abc075  0 53f
co_abc075db db_abc075 0 53f
xsgn      fg_sgn    q_sgn    qb_sgn    az azb ev evb en enb vdd 0 ls_fginv_main
xa_sgn    fg_sgn    hi hi lo lo hi lo 0                     ls3_arr_sgn
cw_qsgn   q_sgn     0 5f
xmag3     fg_mag3   q_mag3   qb_mag3   az azb ev evb en enb vdd 0 ls_fginv_main
xa_mag3   fg_mag3   mid lo hi lo lo 0                       ls3_arr_mag3
cw_qmag3  qb_mag3   0 5f
xmag2     fg_mag2   q_mag2   qb_mag2   az azb ev evb en enb vdd 0 ls_fginv_main
xa_mag2   fg_mag2   hi lo hi hi lo lo hi 0                  ls3_arr_mag2
cw_qmag2  q_mag2    0 5f
xmag0     fg_mag0   q_mag0   qb_mag0   az azb ev evb en enb vdd 0 ls_fginv_main
xa_mag0   fg_mag0   mid hi hi hi hi lo lo hi lo lo 0        ls3_arr_mag0
cw_qmag0  q_mag0    0 5f

* ---- one unit, 1 V ac across -------------------------------------------------
vcu  cu 0 dc 0 ac 1
xcu  cu 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ---- blocks ------------------------------------------------------------------
.include ../ip/ls_fginv_core.spice
.include ../ip/ls_fginv_pre.spice
.include ../ip/ls_fginv_main.spice
.include ../ip/arrays/ls3_arr_b025.spice
.include ../ip/arrays/ls3_arr_abc075.spice
.include ../ip/arrays/ls3_arr_sgn.spice
.include ../ip/arrays/ls3_arr_mag3.spice
.include ../ip/arrays/ls3_arr_mag2.spice
.include ../ip/arrays/ls3_arr_mag0.spice

.control
* ---- unit capacitance at 1 MHz -----------------------------------------------
ac lin 1 1meg 1meg
let cu = mag(i(vcu)) / (2 * pi * 1meg)
echo "unit_cap_f = $&cu"
* ---- FG noise of each stage, 398 kHz to 10 GHz -------------------------------
foreach st fg_b025 fg_abc075 fg_sgn fg_mag3 fg_mag2 fg_mag0
  noise v($st) vmid dec 20 398k 10g 1000
  echo "noise_run $st"
  print all
  destroy all
end
.endc
.end

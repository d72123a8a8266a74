* ==============================================================================
* sampler_residual: plate-bus settling error when AZ opens
* ==============================================================================
.param vdd=1.8 lvl=1

* ---- supply, both pins at one level through the board ------------------------
vdd  vdd  0 {vdd}
vsa  sa   0 {lvl*vdd}
rpa  sa   pa 100k
cpa  pa   0  2p
vsb  sb   0 {lvl*vdd}
rpb  sb   pb 100k
cpb  pb   0  2p

* ---- phases: sequencer edges, 50 ns clock, flop-like edges ---------------------
* EN t0, REL t1, SMP t2, AZ off t28, SMP off t29
ven  en_i  0 pwl(0 0 60n 0 60.3n {vdd})
vrel rel_i 0 pwl(0 0 110n 0 110.3n {vdd})
vsmp smp_i 0 pwl(0 0 160n 0 160.3n {vdd} 1510n {vdd} 1510.3n 0)
vaz  az_i  0 pwl(0 {vdd} 1460n {vdd} 1460.3n 0)
vlo  lo    0 0
xph  en_i rel_i smp_i az_i lo lo en enb relb smp smpb az azb ev evb lat latb cp cn
+    vdd 0 ls_phase
* line and bus wiring: the core's extraction less the samplers'
.include ../build/wire_loads/sampler_residual.inc

* ---- samplers: L bus to VSS, H bus to VDD --------------------------------------
xsal pa pa_l smp smpb ev evb relb 0   vdd 0 ls_sampler
xsah pa pa_h smp smpb ev evb relb vdd vdd 0 ls_sampler
xsbl pb pb_l smp smpb ev evb relb 0   vdd 0 ls_sampler
xsbh pb pb_h smp smpb ev evb relb vdd vdd 0 ls_sampler

* ---- plates: every stage's array on its gate, held in AZ -----------------------
* pin units A_L 32, A_H 8, B_L 16, B_H 12; decision lines at their AZ levels
xaea   fg_ea   pa_l cp 0                 ls_arr_ea
xau025 fg_u025 pa_l pb_l cp 0            ls_arr_u025
xau075 fg_u075 pa_l pb_h cn 0            ls_arr_u075
xau125 fg_u125 pa_h pb_l cp 0            ls_arr_u125
xau175 fg_u175 pa_h pb_h cn 0            ls_arr_u175
xasgn  fg_sgn  pa_l pb_h cp 0            ls_arr_sgn
xamag2 fg_mag2 pa_l pb_l cp 0 0          ls_arr_mag2
xamag1 fg_mag1 pa_l cp 0 vdd 0 0         ls_arr_mag1
xamag0 fg_mag0 pa_l pb_l cp 0 vdd 0 0    ls_arr_mag0
* each gate on its own inverter core, AZ closed
xcea   fg_ea   o_ea   az azb en enb vdd 0 ls_fginv_core
xc025  fg_u025 o_u025 az azb en enb vdd 0 ls_fginv_core
xc075  fg_u075 o_u075 az azb en enb vdd 0 ls_fginv_core
xc125  fg_u125 o_u125 az azb en enb vdd 0 ls_fginv_core
xc175  fg_u175 o_u175 az azb en enb vdd 0 ls_fginv_core
xcsgn  fg_sgn  o_sgn  az azb en enb vdd 0 ls_fginv_core
xcmag2 fg_mag2 o_mag2 az azb en enb vdd 0 ls_fginv_core
xcmag1 fg_mag1 o_mag1 az azb en enb vdd 0 ls_fginv_core
xcmag0 fg_mag0 o_mag0 az azb en enb vdd 0 ls_fginv_core

* ---- blocks --------------------------------------------------------------------
.include ../ip/ls_phase.spice
.include ../ip/ls_sampler.spice
.include ../ip/ls_fginv_core.spice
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
save v(vdd) v(az_i) v(sa) v(sb) v(pa) v(pb) v(pa_l) v(pa_h) v(pb_l) v(pb_h)
tran 0.5n 1.48u
* ---- bus against its source as AZ starts to fall ---------------------------------
* AZ's own step on the buses is injection
let vh = 0.98 * v(vdd)[0]
meas tran taz when v(az_i)=$&vh fall=1
meas tran v_sa find v(sa) at=taz
meas tran v_sb find v(sb) at=taz
meas tran v_al find v(pa_l) at=taz
meas tran v_ah find v(pa_h) at=taz
meas tran v_bl find v(pb_l) at=taz
meas tran v_bh find v(pb_h) at=taz
let e_al = v_sa - v_al
let e_ah = v_sa - v_ah
let e_bl = v_sb - v_bl
let e_bh = v_sb - v_bh
let r = max(max(abs(e_al), abs(e_ah)), max(abs(e_bl), abs(e_bh))) * 1e3
let ra = max(abs(e_al), abs(e_ah)) * 1e3
let rb = max(abs(e_bl), abs(e_bh)) * 1e3
echo "residual_a_mv = $&ra"
echo "residual_b_mv = $&rb"
echo "residual_mv = $&r"
.endc
.end

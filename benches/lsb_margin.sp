* ==============================================================================
* lsb_margin: MAG0 floating-gate margin, drawn LSB path
* ==============================================================================
.param vdd=1.8 st=0
* pin states of least |f| on MAG0: f = +0.92, +0.92, -1 units
.param xa = {st*(st-1)/2 + 0.48*st*(2-st)}
.param xb = {0.48 + 0.52*min(st, 1)}
.param dsign = {1 - 2*floor(st/2)}
* decision sign, read back in .control
vsg  sg   0 {dsign}

* ---- supply, pins through the board ------------------------------------------
vdd  vdd  0 {vdd}
vsa  sa   0 {xa*vdd}
rpa  sa   pa 100k
cpa  pa   0  2p
vsb  sb   0 {xb*vdd}
rpb  sb   pb 100k
cpb  pb   0  2p

* ---- phases: one decode, 50 ns clock, flop-like edges --------------------------
ven  en_i  0 pwl(0 0 10n 0 10.3n {vdd})
vrel rel_i 0 pwl(0 0 60n 0 60.3n {vdd})
vsmp smp_i 0 pwl(0 0 110n 0 110.3n {vdd} 1460n {vdd} 1460.3n 0)
vaz  az_i  0 pwl(0 {vdd} 1410n {vdd} 1410.3n 0)
vev  ev_i  0 pwl(0 0 1510n 0 1510.3n {vdd})
vlo  lat_i 0 0
xph  en_i rel_i smp_i az_i ev_i lat_i en enb relb smp smpb az azb ev evb lat latb cp cn
+    vdd 0 ls_phase
* line and bus wiring: the core's extraction less the LSB path's
.include ../build/wire_loads/lsb_margin.inc

* ---- samplers onto the plate buses -----------------------------------------------
xsal pa pa_l smp smpb ev evb relb 0   vdd 0 ls_sampler
xsah pa pa_h smp smpb ev evb relb vdd vdd 0 ls_sampler
xsbl pb pb_l smp smpb ev evb relb 0   vdd 0 ls_sampler
xsbh pb pb_h smp smpb ev evb relb vdd vdd 0 ls_sampler
* the other five stages' units, 9.2 fF each
co_pal pa_l   0 221f
co_pbl pb_l   0 74f
co_pbh pb_h   0 37f
co_cp  cp     0 46f
co_d   d_u175 0 92f

* ---- the LSB path ----------------------------------------------------------------
xl   pa_l pa_h pb_l pb_h cp cn az azb ev evb en enb d_u175 q_mag0 vdd 0 ls_lsb_path

* ---- blocks ----------------------------------------------------------------------
.include ../ip/ls_phase.spice
.include ../ip/ls_sampler.spice
.include ../ip/ls_fginv_core.spice
.include ../ip/ls_fginv_pre.spice
.include ../ip/ls_fginv_main.spice
.include ../ip/ls_lsb_path.spice
.include ../ip/arrays/ls_arr_u075.spice
.include ../ip/arrays/ls_arr_u125.spice
.include ../ip/arrays/ls_arr_u175.spice
.include ../ip/arrays/ls_arr_mag0.spice

.control
save v(xl.fg_mag0) v(q_mag0) v(sg)
tran 0.5n 1.72u
* ---- trip just before AZ opens, FG as LAT would close ----------------------------
meas tran vtrip find v(xl.fg_mag0) at=1.405u
meas tran veval find v(xl.fg_mag0) at=1.71u
meas tran dsg find v(sg) at=1.71u
let m = (vtrip - veval) * dsg * 1e3
echo "margin_mv = $&m"
.endc
.end

* ==============================================================================
* injection: floating-gate step when the reset switch opens
* ==============================================================================
.param vdd=1.8 taz=1u

* ---- supply, pins at mid through the board -----------------------------------
vdd  vdd  0 {vdd}
vmid smid 0 {vdd/2}
rpa  smid pa 100k
cpa  pa   0  2p
rpb  smid pb 100k
cpb  pb   0  2p

* ---- phases: flop-like edges into the core's drivers --------------------------
* REL and SMP on from the start: buses settled at the pins before AZ opens
ven  en_i  0 pwl(0 0 5n 0 5.3n {vdd})
vrel rel_i 0 {vdd}
vsmp smp_i 0 {vdd}
vaz  az_i  0 pwl(0 {vdd} {taz} {vdd} {taz+0.3n} 0)
vlo  lo    0 0

* ---- the core: samplers drive the plate buses from the pins ------------------
xcore pa pb en_i rel_i smp_i az_i lo lo sgn mag2 mag1 mag0 vdd 0 ls_core
.include ../ip/ls_core.spice

.control
save v(xcore.az) v(xcore.xmsb_fg_ea) v(xcore.xlsb_fg_u075) v(xcore.xlsb_fg_u125)
+ v(xcore.xlsb_fg_u175) v(xcore.xlsb_fg_mag0) v(xcore.xmsb_fg_u025) v(xcore.xmsb_fg_sgn)
+ v(xcore.xmsb_fg_mag2) v(xcore.xmsb_fg_mag1)
tran 0.1n 1.05u
* ---- FG before AZ opens and 40 ns after --------------------------------------
let tb = 0.995u
let ta = 1.04u
set worst = 0
foreach st xcore.xmsb_fg_ea xcore.xlsb_fg_u075 xcore.xlsb_fg_u125 xcore.xlsb_fg_u175 xcore.xlsb_fg_mag0
  meas tran vb find v($st) at=$&tb
  meas tran va find v($st) at=$&ta
  let dv = (va - vb) * 1e3
  echo "inj $st = $&dv mV (trip $&vb V)"
  let w = max($worst, abs(dv))
  set worst = "$&w"
end
echo "inj_mv = $worst"
* ---- the other four stages, read by the margin model -------------------------
foreach st xcore.xmsb_fg_u025 xcore.xmsb_fg_sgn xcore.xmsb_fg_mag2 xcore.xmsb_fg_mag1
  meas tran vb find v($st) at=$&tb
  meas tran va find v($st) at=$&ta
  let dv = (va - vb) * 1e3
  echo "inj $st = $&dv mV (trip $&vb V)"
end
.endc
.end

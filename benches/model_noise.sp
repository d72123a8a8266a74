* ==============================================================================
* model_noise: FG noise in the AZ loop, one unit's capacitance
* ==============================================================================
.param vdd=1.8
* band 398 kHz .. 10 GHz: 1 / (2 pi 400 ns), AZ open to the close of LAT; slower noise is
* auto-zeroed. Sparse solver: KLU breaks .noise.
.option sparse

* ---- supply and AZ-phase inputs ----------------------------------------------
vdd  vdd   0 {vdd}
ven  en_i  0 {vdd}
vrel rel_i 0 {vdd}
vsmp smp_i 0 {vdd}
vaz  az_i  0 {vdd}
vlo  lo    0 0
vmid mid   0 dc {vdd/2} ac 1

* ---- the core: pins at mid, sampled onto the plate buses ---------------------
xcore mid mid en_i rel_i smp_i az_i lo lo sgn mag2 mag1 mag0 vdd 0 ls_core
.include ../ip/ls_core.spice

* ---- one unit, 1 V ac across -------------------------------------------------
vcu  cu 0 dc 0 ac 1
xcu  cu 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
* ---- unit capacitance at 1 MHz -----------------------------------------------
ac lin 1 1meg 1meg
let cu = mag(i(vcu)) / (2 * pi * 1meg)
echo "unit_cap_f = $&cu"
* ---- FG noise of each stage, 398 kHz to 10 GHz -------------------------------
foreach st xcore.xmsb_fg_ea xcore.xmsb_fg_u025 xcore.xlsb_fg_u075 xcore.xlsb_fg_u125 xcore.xlsb_fg_u175 xcore.xmsb_fg_sgn xcore.xmsb_fg_mag2 xcore.xmsb_fg_mag1 xcore.xlsb_fg_mag0
  noise v($st) vmid dec 20 398k 10g 1000
  echo "noise_run $st"
  print all
  destroy all
end
.endc
.end

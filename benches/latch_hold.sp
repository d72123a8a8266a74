* ==============================================================================
* latch_hold: code bit written in LAT, held through power-down
* ==============================================================================
.param vdd=1.8

* ---- supply ------------------------------------------------------------------
vdd  vdd  0 {vdd}

* ---- phases: four decodes 3 us apart, sequencer edges, flop-like ----------------
* EN t0, AZ off t28, EV t30, LAT t34..t36, AZ on t37, EV off t38, EN off t40
ven  en_i  0 pwl(0 0 100n 0 100.3n {vdd} 2100n {vdd} 2100.3n 0 3000n 0) r=0
vaz  az_i  0 pwl(0 {vdd} 1500n {vdd} 1500.3n 0 1950n 0 1950.3n {vdd} 3000n {vdd}) r=0
vev  ev_i  0 pwl(0 0 1600n 0 1600.3n {vdd} 2000n {vdd} 2000.3n 0 3000n 0) r=0
vlat lat_i 0 pwl(0 0 1800n 0 1800.3n {vdd} 1900n {vdd} 1900.3n 0 3000n 0) r=0
vlo  lo    0 0
xph  en_i lo lo az_i ev_i lat_i en enb relb smp smpb az azb ev evb lat latb cp cn
+    vdd 0 ls_phase
* line wiring: the core's extraction less the latch's
.include ../build/wire_loads/latch_hold.inc

* ---- input: mid in AZ, a rail in EV through 1 kOhm ------------------------------
* low in EV writes 1, high writes 0: 1 0 1 0
vin  vi   0 pwl(0 {vdd/2} 1600n {vdd/2} 1601n 0 2100n 0 2101n {vdd/2}
+              4600n {vdd/2} 4601n {vdd} 5100n {vdd} 5101n {vdd/2} 6000n {vdd/2}) r=0
rin  vi   inp 1k

* ---- driver: a main stage, one input unit and seven to VSS ----------------------
xu0  fg inp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu1  fg 0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu2  fg 0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu3  fg 0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu4  fg 0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu5  fg 0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu6  fg 0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu7  fg 0   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xst  fg q qb az azb ev evb en enb vdd 0 ls_fginv_main

* ---- latch, regulator input on its output -------------------------------------
xlat q lat latb bit bitb vdd 0 ls_latch
cl   bit 0 20f

* ---- blocks ------------------------------------------------------------------
.include ../ip/ls_phase.spice
.include ../ip/ls_fginv_core.spice
.include ../ip/ls_fginv_main.spice
.include ../ip/ls_latch.spice

.control
save v(vdd) v(bit) v(bitb) v(q) v(lat) v(en)
tran 1n 12u
* ---- each bit read 0.8 us after its power-down ----------------------------------
let good = 0
let vh = v(vdd)[0]
set k = 0
foreach want 1 0 1 0
  let tr = ($k * 3 + 2.9) * 1e-6
  meas tran vq find v(bit) at=$&tr
  meas tran vqb find v(bitb) at=$&tr
  let is1 = (vq gt 0.9 * vh) * (vqb lt 0.1 * vh)
  let is0 = (vq lt 0.1 * vh) * (vqb gt 0.9 * vh)
  let good = good + $want * is1 + (1 - $want) * is0
  echo "bit $k want $want: q $&vq qb $&vqb"
  let k1 = $k + 1
  set k = $&k1
end
echo "bits_right = $&good"
.endc
.end

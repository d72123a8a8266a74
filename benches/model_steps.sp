* ==============================================================================
* model_steps: trip, gain and pull-back of each stage
* ==============================================================================
.param vdd=1.8 d1=0.1 d2=0.2

* ---- supply ------------------------------------------------------------------
vdd  vdd  0 {vdd}
vlo  lo   0 0
vhi  hi   0 {vdd}

* ---- phases: flop-like edges into the real drivers ---------------------------
* six decodes, 2.2 us apart
ven  en_i 0 pwl(0 0 5n 0 5.3n {vdd})
vaz  az_i 0 pwl(0 {vdd}
+ 1.3u {vdd}  1.3003u 0  1.75u 0  1.7503u {vdd}
+ 3.5u {vdd}  3.5003u 0  3.95u 0  3.9503u {vdd}
+ 5.7u {vdd}  5.7003u 0  6.15u 0  6.1503u {vdd}
+ 7.9u {vdd}  7.9003u 0  8.35u 0  8.3503u {vdd}
+ 10.1u {vdd} 10.1003u 0 10.55u 0 10.5503u {vdd}
+ 12.3u {vdd} 12.3003u 0 12.75u 0 12.7503u {vdd})
* EV 100 ns after AZ opens, 400 ns long
vev  ev_i 0 pwl(0 0
+ 1.4u 0  1.4003u {vdd}  1.8u {vdd}  1.8003u 0
+ 3.6u 0  3.6003u {vdd}  4.0u {vdd}  4.0003u 0
+ 5.8u 0  5.8003u {vdd}  6.2u {vdd}  6.2003u 0
+ 8.0u 0  8.0003u {vdd}  8.4u {vdd}  8.4003u 0
+ 10.2u 0 10.2003u {vdd} 10.6u {vdd} 10.6003u 0
+ 12.4u 0 12.4003u {vdd} 12.8u {vdd} 12.8003u 0)
xph  en_i lo lo az_i ev_i lo en enb relb smp smpb az azb ev evb lat latb cp cn vdd 0 ls_phase
* wiring of the phase lines, path outputs and every FG: the core's extraction,
* written into the run by benches/model.py

* ---- plate drives: mid + s * VDD in EV, through 2 kOhm -----------------------
.subckt ls_model_drive out vdd s0=0 s1=0 s2=0 s3=0 s4=0 s5=0
vs  in 0 pwl(0 {0.5*vdd}
+ 1.4u {0.5*vdd}  1.402u {(0.5+s0)*vdd}  1.8u {(0.5+s0)*vdd}  1.802u {0.5*vdd}
+ 3.6u {0.5*vdd}  3.602u {(0.5+s1)*vdd}  4.0u {(0.5+s1)*vdd}  4.002u {0.5*vdd}
+ 5.8u {0.5*vdd}  5.802u {(0.5+s2)*vdd}  6.2u {(0.5+s2)*vdd}  6.202u {0.5*vdd}
+ 8.0u {0.5*vdd}  8.002u {(0.5+s3)*vdd}  8.4u {(0.5+s3)*vdd}  8.402u {0.5*vdd}
+ 10.2u {0.5*vdd} 10.202u {(0.5+s4)*vdd} 10.6u {(0.5+s4)*vdd} 10.602u {0.5*vdd}
+ 12.4u {0.5*vdd} 12.402u {(0.5+s5)*vdd} 12.8u {(0.5+s5)*vdd} 12.802u {0.5*vdd})
* sampler on-resistance
rs  in out 2k
.ends ls_model_drive

* L buses: +d1 +d2 -d1 -d2 -d1 -d2; H buses: +d1 +d2 -d1 -d2 +2d1 +2d2
* last pair: MAG0 falls while its pre-stages rise
xdal pa_l vdd ls_model_drive s0={d1} s1={d2} s2={-d1} s3={-d2} s4={-d1}   s5={-d2}
xdbl pb_l vdd ls_model_drive s0={d1} s1={d2} s2={-d1} s3={-d2} s4={-d1}   s5={-d2}
xdah pa_h vdd ls_model_drive s0={d1} s1={d2} s2={-d1} s3={-d2} s4={2*d1}  s5={2*d2}
xdbh pb_h vdd ls_model_drive s0={d1} s1={d2} s2={-d1} s3={-d2} s4={2*d1}  s5={2*d2}
* control plates held at their reset levels
rcp  lo  cp_r  2k
rcn  hi  cn_r  2k

* ---- the LSB path ------------------------------------------------------------
xl   pa_l pa_h pb_l pb_h cp_r cn_r az azb ev evb en enb d_u175 q_mag0 vdd 0 ls_lsb_path
* MAG2 and MAG1 units on D_U175
co_d    d_u175 0 92f

* ---- the MSB path, on buses of its own ---------------------------------------
* A_L +-2d, B_H -+2d, B_L held: FG steps 75..200 mV; last pair: A_L +d,
* D_U175 -4d, so MAG1 falls while EA and U025 rise
xdmal mpa_l   vdd ls_model_drive s0={2*d1}  s1={2*d2}  s2={-2*d1} s3={-2*d2} s4={d1}    s5={d2}
xdmbl mpb_l   vdd ls_model_drive
xdmbh mpb_h   vdd ls_model_drive s0={-2*d1} s1={-2*d2} s2={2*d1}  s3={2*d2}  s4={-2*d1} s5={-2*d2}
xdmd  md_u175 vdd ls_model_drive s4={-4*d1} s5={-4*d2}
xm   mpa_l mpb_l mpb_h cp_r az azb ev evb en enb md_u175 qb_sgn qb_mag2 q_mag1 vdd 0 ls_msb_path

* ---- blocks ------------------------------------------------------------------
.include ../ip/ls_phase.spice
.include ../ip/ls_fginv_core.spice
.include ../ip/ls_fginv_pre.spice
.include ../ip/ls_fginv_main.spice
.include ../ip/ls_lsb_path.spice
.include ../ip/ls_msb_path.spice
.include ../ip/arrays/ls_arr_ea.spice
.include ../ip/arrays/ls_arr_u025.spice
.include ../ip/arrays/ls_arr_sgn.spice
.include ../ip/arrays/ls_arr_mag2.spice
.include ../ip/arrays/ls_arr_mag1.spice
.include ../ip/arrays/ls_arr_u075.spice
.include ../ip/arrays/ls_arr_u125.spice
.include ../ip/arrays/ls_arr_u175.spice
.include ../ip/arrays/ls_arr_mag0.spice

.control
save v(xm.fg_ea) v(xm.fg_u025) v(xl.fg_u075) v(xl.fg_u125) v(xl.fg_u175)
+ v(xm.fg_sgn) v(xm.fg_mag2) v(xm.fg_mag1) v(xl.fg_mag0)
+ v(pa_l) v(pa_h) v(pb_l) v(pb_h) v(mpa_l) v(mpb_l) v(mpb_h) v(md_u175)
tran 0.5n 13.2u
* ---- FG before AZ opens, 40 ns after, at the close of LAT --------------------
foreach k 0 1 2 3 4 5
  let tb = $k * 2.2u + 1.2995u
  let ta = $k * 2.2u + 1.34u
  let te = $k * 2.2u + 1.7u
  foreach st xm.fg_ea xm.fg_u025 xl.fg_u075 xl.fg_u125 xl.fg_u175 xm.fg_sgn xm.fg_mag2 xm.fg_mag1 xl.fg_mag0
    meas tran vb find v($st) at=$&tb
    meas tran va find v($st) at=$&ta
    meas tran ve find v($st) at=$&te
    echo "step $st $k $&vb $&va $&ve"
  end
  foreach ln pa_l pa_h pb_l pb_h mpa_l mpb_l mpb_h md_u175
    meas tran vb find v($ln) at=$&tb
    meas tran ve find v($ln) at=$&te
    echo "line $ln $k $&vb $&ve"
  end
end
.endc
.end

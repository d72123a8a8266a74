* ==============================================================================
* phase_skew: true and complement edges of the phase drivers
* ==============================================================================
.param vdd=1.8

* ---- supply; inputs as the sequencer's 1x cells drive them ---------------------
vdd  vdd 0 {vdd}
* one input at a time, 20 ns apart; up at 20..120 ns, down at 220..320 ns
ven  s_en  0 pwl(0 0  20n 0  20.2n {vdd} 220n {vdd} 220.2n 0)
vrel s_rel 0 pwl(0 0  40n 0  40.2n {vdd} 240n {vdd} 240.2n 0)
vsmp s_smp 0 pwl(0 0  60n 0  60.2n {vdd} 260n {vdd} 260.2n 0)
vaz  s_az  0 pwl(0 0  80n 0  80.2n {vdd} 280n {vdd} 280.2n 0)
vev  s_ev  0 pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0)
vlat s_lat 0 pwl(0 0 120n 0 120.2n {vdd} 320n {vdd} 320.2n 0)
xben  s_en  0 0 vdd vdd en_i  sky130_fd_sc_hd__buf_1
xbrel s_rel 0 0 vdd vdd rel_i sky130_fd_sc_hd__buf_1
xbsmp s_smp 0 0 vdd vdd smp_i sky130_fd_sc_hd__buf_1
xbaz  s_az  0 0 vdd vdd az_i  sky130_fd_sc_hd__buf_1
xbev  s_ev  0 0 vdd vdd ev_i  sky130_fd_sc_hd__buf_1
xblat s_lat 0 0 vdd vdd lat_i sky130_fd_sc_hd__buf_1

* ---- the drivers ---------------------------------------------------------------
xdut en_i rel_i smp_i az_i ev_i lat_i en enb relb smp smpb az azb ev evb lat latb cp cn vdd 0 ls_phase

* ---- line loads as in the decoder ----------------------------------------------
* wiring: the core's extraction less the drivers'
.include ../build/wire_loads/phase_skew.inc
* gates driven, one device each, source and drain on the rail
* enb: nine power-gate pfets 1.5/0.25, nine clamp nfets 0.42/0.15
xg_enb1    vdd enb  vdd vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg_enb2    vdd enb  vdd vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg_enb3    vdd enb  vdd vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg_enb4    vdd enb  vdd vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg_enb5    vdd enb  vdd vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg_enb6    vdd enb  vdd vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg_enb7    vdd enb  vdd vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg_enb8    vdd enb  vdd vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg_enb9    vdd enb  vdd vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg_enb10   0   enb  0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_enb11   0   enb  0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_enb12   0   enb  0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_enb13   0   enb  0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_enb14   0   enb  0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_enb15   0   enb  0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_enb16   0   enb  0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_enb17   0   enb  0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_enb18   0   enb  0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* relb: four bus clamps
xg_relb1   0   relb 0   0   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg_relb2   0   relb 0   0   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg_relb3   0   relb 0   0   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg_relb4   0   relb 0   0   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* smp: four sampler nfets
xg_smp1    0   smp  0   0   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xg_smp2    0   smp  0   0   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xg_smp3    0   smp  0   0   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xg_smp4    0   smp  0   0   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
* smpb: four sampler pfets
xg_smpb1   vdd smpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xg_smpb2   vdd smpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xg_smpb3   vdd smpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xg_smpb4   vdd smpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
* az: nine reset nfets
xg_az1     0   az   0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_az2     0   az   0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_az3     0   az   0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_az4     0   az   0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_az5     0   az   0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_az6     0   az   0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_az7     0   az   0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_az8     0   az   0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_az9     0   az   0   0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* azb: nine reset pfets
xg_azb1    vdd azb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_azb2    vdd azb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_azb3    vdd azb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_azb4    vdd azb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_azb5    vdd azb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_azb6    vdd azb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_azb7    vdd azb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_azb8    vdd azb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_azb9    vdd azb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ev: four return nfets, nine output gates
xg_ev1     0   ev   0   0   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_ev2     0   ev   0   0   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_ev3     0   ev   0   0   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_ev4     0   ev   0   0   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_ev5     0   ev   0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_ev6     0   ev   0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_ev7     0   ev   0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_ev8     0   ev   0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_ev9     0   ev   0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_ev10    0   ev   0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_ev11    0   ev   0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_ev12    0   ev   0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_ev13    0   ev   0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_ev14    vdd ev   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_ev15    vdd ev   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_ev16    vdd ev   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_ev17    vdd ev   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_ev18    vdd ev   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_ev19    vdd ev   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_ev20    vdd ev   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_ev21    vdd ev   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg_ev22    vdd ev   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evb: four return pfets
xg_evb1    vdd evb  vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg_evb2    vdd evb  vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg_evb3    vdd evb  vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg_evb4    vdd evb  vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lat: four latch load gates
xg_lat1    0   lat  0   0   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_lat2    0   lat  0   0   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_lat3    0   lat  0   0   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_lat4    0   lat  0   0   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg_lat5    vdd lat  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_lat6    vdd lat  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_lat7    vdd lat  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_lat8    vdd lat  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latb: four latch load gates
xg_latb1   vdd latb vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg_latb2   vdd latb vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg_latb3   vdd latb vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg_latb4   vdd latb vdd vdd sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg_latb5   0   latb 0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_latb6   0   latb 0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_latb7   0   latb 0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg_latb8   0   latb 0   0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cp, cn: control-plate units, seven and two; far plate on VSS, the heavier case
xu_cp1 0 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu_cp2 0 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu_cp3 0 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu_cp4 0 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu_cp5 0 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu_cp6 0 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu_cp7 0 cp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu_cn1 0 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xu_cn2 0 cn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
save v(en) v(enb) v(smp) v(smpb) v(az) v(azb) v(ev) v(evb) v(cp) v(cn) v(lat) v(latb) v(vdd)
tran 2p 360n
let h = 0.5 * v(vdd)[0]
* ---- each pair at both edges: |t(true) - t(complement)| at VDD/2 -----------------
set tl = ( en smp az ev cp lat )
set cl = ( enb smpb azb evb cn latb )
let worst = 0
let k = 1
while k le 6
  set t = $tl[$&k]
  set c = $cl[$&k]
  meas tran tu_$t when v($t)=$&h rise=1
  meas tran cd_$t when v($c)=$&h fall=1
  meas tran td_$t when v($t)=$&h fall=1
  meas tran cu_$t when v($c)=$&h rise=1
  let s_up = abs(tu_$t - cd_$t) * 1e12
  let s_dn = abs(td_$t - cu_$t) * 1e12
  echo "pair $t $c: skew $&s_up ps at the rising input, $&s_dn ps at the falling input"
  if s_up gt worst
    let worst = s_up
  end
  if s_dn gt worst
    let worst = s_dn
  end
  let k = k + 1
end
echo "skew_ps = $&worst"
.endc
.end

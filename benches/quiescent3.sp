* ==============================================================================
* quiescent3: supply current after latch, powered down, three pins
* ==============================================================================
.param vdd=1.8 mid=0.5
.param ia=1 ib=1 ic=1
.param ka={ia<0.5?0:(ia<1.5?mid:1)}
.param kb={ib<0.5?0:(ib<1.5?mid:1)}
.param kc={ic<0.5?0:(ic<1.5?mid:1)}
.param tst1=137n
.include fixture3.inc

* ---- straps: level indices ia ib ic (0 VSS, 1 mid, 2 VDD) --------------------
va   sa  0 {ka*vdd}
vb   sb  0 {kb*vdd}
vc   sc  0 {kc*vdd}
* trits as numbers for the control loop
vid  ida 0 {ia-1}
vidb idb 0 {ib-1}
vidc idc 0 {ic-1}
* START once, held high; CLK runs on
vst  sts 0 pwl(0 0 {tst1} 0 {tst1+2n} {vdd})

.control
save v(valid) v(vdd) v(ida) v(idb) v(idc) v(sgn) v(mag3) v(mag2) v(mag1) v(mag0) i(vdd) i(va) i(vb) i(vc)
* 1 ns steps: at 5 ns a kit flop miscounts at ff_hot
tran 1n 3.0u
let h = 0.5 * v(vdd)[0]
let v = 9 * v(ida)[0] + 3 * v(idb)[0] + v(idc)[0]
* ---- idle window: ten clock periods, from about 275 ns after VALID -----------
meas tran q_vdd avg i(vdd) from=2.5u to=3.0u
meas tran q_pa avg i(va) from=2.5u to=3.0u
meas tran q_pb avg i(vb) from=2.5u to=3.0u
meas tran q_pc avg i(vc) from=2.5u to=3.0u
* straps at VDD or mid: pin leakage counts
let iq = (-q_vdd + max(0, -q_pa) + max(0, -q_pb) + max(0, -q_pc)) * 1e6
* ---- code held through power-down, VALID high --------------------------------
meas tran q_valid find v(valid) at=2.5u
meas tran l_sgn find v(sgn) at=3.0u
meas tran l_mag3 find v(mag3) at=3.0u
meas tran l_mag2 find v(mag2) at=3.0u
meas tran l_mag1 find v(mag1) at=3.0u
meas tran l_mag0 find v(mag0) at=3.0u
* sign and magnitude bits of v
let m = abs(v)
let e3 = m ge 8
let r = m - 8 * e3
let e2 = r ge 4
let r = r - 4 * e2
let e1 = r ge 2
let e0 = r - 2 * e1
let ok = (q_valid gt h) and ((l_sgn gt h) eq (v lt 0)) and ((l_mag3 gt h) eq e3) and ((l_mag2 gt h) eq e2) and ((l_mag1 gt h) eq e1) and ((l_mag0 gt h) eq e0)
echo "code v=$&v ok=$&ok iq_ua=$&iq valid=$&q_valid sgn=$&l_sgn mag3=$&l_mag3 mag2=$&l_mag2 mag1=$&l_mag1 mag0=$&l_mag0"
echo "codes_right = $&ok"
echo "iq_ua = $&iq"
.endc
.end

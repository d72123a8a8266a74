* ==============================================================================
* current3: average supply current, START to latch, three pins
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
* START once, held high
vst  sts 0 pwl(0 0 {tst1} 0 {tst1+2n} {vdd})

.control
save v(start) v(xdut.xcore.lat) v(vdd) v(ida) v(idb) v(idc) v(sgn) v(mag3) v(mag2) v(mag1) v(mag0) i(vdd) i(va) i(vb) i(vc)
* 1 ns steps: at 5 ns a kit flop miscounts at ff_hot
tran 1n 2.03u
let h = 0.5 * v(vdd)[0]
let v = 9 * v(ida)[0] + 3 * v(idb)[0] + v(idc)[0]
* ---- window: START rising to LAT falling -------------------------------------
meas tran t_st when v(start)=$&h rise=1
meas tran t_lat when v(xdut.xcore.lat)=$&h fall=1
meas tran i_vdd avg i(vdd) from=$&t_st to=$&t_lat
meas tran i_pa avg i(va) from=$&t_st to=$&t_lat
meas tran i_pb avg i(vb) from=$&t_st to=$&t_lat
meas tran i_pc avg i(vc) from=$&t_st to=$&t_lat
* straps at VDD or mid feed the pins from the same supply
let itot = (-i_vdd + max(0, -i_pa) + max(0, -i_pb) + max(0, -i_pc)) * 1e6
* ---- latched code, 20 ns after LAT -------------------------------------------
let tr = t_lat + 20n
meas tran l_sgn find v(sgn) at=$&tr
meas tran l_mag3 find v(mag3) at=$&tr
meas tran l_mag2 find v(mag2) at=$&tr
meas tran l_mag1 find v(mag1) at=$&tr
meas tran l_mag0 find v(mag0) at=$&tr
* sign and magnitude bits of v
let m = abs(v)
let e3 = m ge 8
let r = m - 8 * e3
let e2 = r ge 4
let r = r - 4 * e2
let e1 = r ge 2
let e0 = r - 2 * e1
let ok = ((l_sgn gt h) eq (v lt 0)) and ((l_mag3 gt h) eq e3) and ((l_mag2 gt h) eq e2) and ((l_mag1 gt h) eq e1) and ((l_mag0 gt h) eq e0)
echo "code v=$&v ok=$&ok i_ua=$&itot sgn=$&l_sgn mag3=$&l_mag3 mag2=$&l_mag2 mag1=$&l_mag1 mag0=$&l_mag0"
echo "codes_right = $&ok"
echo "i_avg_ua = $&itot"
.endc
.end

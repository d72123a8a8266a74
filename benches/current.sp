* ==============================================================================
* current: average supply current, START to latch
* ==============================================================================
.param vdd=1.8 mid=0.5
.param ia=1 ib=0
.param ka={ia<0.5?0:(ia<1.5?mid:1)}
.param kb={ib<0.5?0:(ib<1.5?mid:1)}
.param tst1=137n
.include fixture.inc

* ---- straps: pin A at level ia, pin B stepped --------------------------------
va   sa  0 {ka*vdd}
vb   sb  0 {kb*vdd}
* ia as a number for the control loop
vid  ida 0 {ia}
* START once, held high
vst  sts 0 pwl(0 0 {tst1} 0 {tst1+2n} {vdd})

.control
save v(start) v(xdut.xcore.lat) v(vdd) v(ida) v(sgn) v(mag2) v(mag1) v(mag0) i(vdd) i(va) i(vb)
set worst = 0
set nok = 0
foreach b 0 1 2
  alterparam ib = $b
  reset
  tran 5n 2.03u
  let h = 0.5 * v(vdd)[0]
  let a = v(ida)[0]
  * ---- window: START rising to LAT falling -----------------------------------
  meas tran t_st when v(start)=$&h rise=1
  meas tran t_lat when v(xdut.xcore.lat)=$&h fall=1
  meas tran i_vdd avg i(vdd) from=$&t_st to=$&t_lat
  meas tran i_pa avg i(va) from=$&t_st to=$&t_lat
  meas tran i_pb avg i(vb) from=$&t_st to=$&t_lat
  * straps at VDD or mid feed the pins from the same supply
  let itot = (-i_vdd + max(0, -i_pa) + max(0, -i_pb)) * 1e6
  * ---- latched code, 20 ns after LAT -----------------------------------------
  let tr = t_lat + 20n
  meas tran l_sgn find v(sgn) at=$&tr
  meas tran l_mag2 find v(mag2) at=$&tr
  meas tran l_mag1 find v(mag1) at=$&tr
  meas tran l_mag0 find v(mag0) at=$&tr
  let v = 3 * (a - 1) + ($b - 1)
  let m = abs(v)
  let ok = ((l_sgn gt h) eq (v lt 0)) and ((l_mag2 gt h) eq (m ge 4)) and ((l_mag1 gt h) eq ((m eq 2) or (m eq 3))) and ((l_mag0 gt h) eq ((m eq 1) or (m eq 3)))
  echo "code ia=$&a ib=$b v=$&v ok=$&ok i_ua=$&itot"
  * ---- supply current over the decode, for the datasheet's plot -------------
  let idd = -i(vdd)
  wrdata supply_ib$b idd v(xdut.xcore.lat) v(start)
  let n = $nok + ok
  set nok = "$&n"
  let w = max($worst, itot)
  set worst = "$&w"
  destroy all
end
echo "codes_right = $nok"
echo "i_avg_ua = $worst"
.endc
.end

* ==============================================================================
* quiescent: supply current after latch, powered down
* ==============================================================================
.param vdd=1.8 mid=0.5
.param ia=2 ib=0
.param ka={ia<0.5?0:(ia<1.5?mid:1)}
.param kb={ib<0.5?0:(ib<1.5?mid:1)}
.param tst1=137n
.include fixture.inc

* ---- straps: pin A at level ia, pin B stepped --------------------------------
va   sa  0 {ka*vdd}
vb   sb  0 {kb*vdd}
* ia as a number for the control loop
vid  ida 0 {ia}
* START once, held high; CLK runs on
vst  sts 0 pwl(0 0 {tst1} 0 {tst1+2n} {vdd})

.control
save v(valid) v(vdd) v(ida) v(sgn) v(mag2) v(mag1) v(mag0) i(vdd) i(va) i(vb)
set worst = 0
set nok = 0
foreach b 0 1 2
  alterparam ib = $b
  reset
  tran 5n 3.0u
  let h = 0.5 * v(vdd)[0]
  let a = v(ida)[0]
  * ---- idle window: ten clock periods, from about 275 ns after VALID ---------
  meas tran q_vdd avg i(vdd) from=2.5u to=3.0u
  meas tran q_pa avg i(va) from=2.5u to=3.0u
  meas tran q_pb avg i(vb) from=2.5u to=3.0u
  * straps at VDD or mid: pin leakage counts
  let iq = (-q_vdd + max(0, -q_pa) + max(0, -q_pb)) * 1e6
  * ---- code held through power-down, VALID high ------------------------------
  meas tran q_valid find v(valid) at=2.5u
  meas tran l_sgn find v(sgn) at=3.0u
  meas tran l_mag2 find v(mag2) at=3.0u
  meas tran l_mag1 find v(mag1) at=3.0u
  meas tran l_mag0 find v(mag0) at=3.0u
  let v = 3 * (a - 1) + ($b - 1)
  let m = abs(v)
  let ok = (q_valid gt h) and ((l_sgn gt h) eq (v lt 0)) and ((l_mag2 gt h) eq (m ge 4)) and ((l_mag1 gt h) eq ((m eq 2) or (m eq 3))) and ((l_mag0 gt h) eq ((m eq 1) or (m eq 3)))
  echo "code ia=$&a ib=$b v=$&v ok=$&ok iq_code_ua=$&iq"
  let n = $nok + ok
  set nok = "$&n"
  let w = max($worst, iq)
  set worst = "$&w"
  destroy all
end
echo "codes_right = $nok"
echo "iq_ua = $worst"
.endc
.end

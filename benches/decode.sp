* ==============================================================================
* decode: the nine pin combinations in one run
* ==============================================================================
.param vdd=1.8 mid=0.5
.include fixture_cosim.inc

* ---- straps and START --------------------------------------------------------
* A: 0 1 0 1 m m 1 0 m
* B: 0 m m 1 m 0 0 1 1
va sa 0 pwl(0 0 2.037u 0 2.047u {vdd} 5.037u {vdd} 5.047u 0 8.037u 0 8.047u {vdd}
+ 11.037u {vdd} 11.047u {mid*vdd} 14.037u {mid*vdd} 14.047u {mid*vdd} 17.037u {mid*vdd}
+ 17.047u {vdd} 20.037u {vdd} 20.047u 0 23.037u 0 23.047u {mid*vdd})
vb sb 0 pwl(0 0 2.037u 0 2.047u {mid*vdd} 5.037u {mid*vdd} 5.047u {mid*vdd}
+ 8.037u {mid*vdd} 8.047u {vdd} 11.037u {vdd} 11.047u {mid*vdd} 14.037u {mid*vdd}
+ 14.047u 0 17.037u 0 17.047u 0 20.037u 0 20.047u {vdd})
* START every 3 us
vst sts 0 pulse(0 {vdd} 137n 2n 2n 1u 3u)

.control
* ---- one run, nine decodes ---------------------------------------------------
save v(valid) v(sgn) v(mag2) v(mag1) v(mag0) v(vdd)
* print step 10 ns: the codes of 1 ns, fewer steps
tran 10n 27.1u
let h = 0.5 * v(vdd)[0]
* ---- expected code, v = -4 +3 -3 +4 0 -1 +2 -2 +1 ----------------------------
set es = ( 1 0 1 0 0 1 0 1 0 )
set e2 = ( 1 0 0 1 0 0 0 0 0 )
set e1 = ( 0 1 1 0 0 0 1 1 0 )
set e0 = ( 0 1 1 0 0 1 0 0 1 )
* ---- codes read just before the next START -----------------------------------
set nok = 0
set nvc = 0
set k = 1
foreach tr 3.037u 6.037u 9.037u 12.037u 15.037u 18.037u 21.037u 24.037u 27.037u
  meas tran d_valid find v(valid) at=$tr
  meas tran d_sgn find v(sgn) at=$tr
  meas tran d_mag2 find v(mag2) at=$tr
  meas tran d_mag1 find v(mag1) at=$tr
  meas tran d_mag0 find v(mag0) at=$tr
  let ok = (d_valid gt h) and ((d_sgn gt h) eq $es[$k]) and ((d_mag2 gt h) eq $e2[$k]) and ((d_mag1 gt h) eq $e1[$k]) and ((d_mag0 gt h) eq $e0[$k])
  echo "decode $k at $tr: ok $&ok, sgn $&d_sgn mag2 $&d_mag2 mag1 $&d_mag1 mag0 $&d_mag0 valid $&d_valid"
  let n = $nok + ok
  set nok = "$&n"
  let kk = $k + 1
  set k = "$&kk"
end
* ---- VALID low 100 ns after START --------------------------------------------
foreach tc 3.237u 6.237u 9.237u 12.237u 15.237u 18.237u 21.237u 24.237u
  meas tran c_valid find v(valid) at=$tc
  let n = $nvc + (c_valid lt h)
  set nvc = "$&n"
end
echo "correct = $nok"
echo "valid_clear = $nvc"
.endc
.end

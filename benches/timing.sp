* lockstrap timing: START to a correct latched code, the nine codes
* Pins at 0, {mid} or 1 of VDD through {rsrc} and 2 pF. START rises 2 ns after
* a CLK rising edge, the latest phase for the wake (the clock gate lets the
* next edge through): the worst START-to-latch time. The code is latched when
* LAT (as driven to the latches) falls; it counts only if all four bits read
* right 20 ns later. Prints t_latch_us, the worst of the nine, only if every
* code latched right.
.param vdd=1.8 mid=0.5
.param ia=0 ib=0
.param ka={ia<0.5?0:(ia<1.5?mid:1)}
.param kb={ib<0.5?0:(ib<1.5?mid:1)}
.param tst1=127n
.include fixture.inc
va sa 0 {ka*vdd}
vb sb 0 {kb*vdd}
* START rises once and stays high (a power-good signal: one decode only)
vst sts 0 pwl(0 0 {tst1} 0 {tst1+2n} {vdd})

.control
save v(start) v(xdut.xcore.lat) v(sgn) v(mag2) v(mag1) v(mag0) v(vdd)
set es = ( 1 1 1 1 0 0 0 0 0 )
set e2 = ( 1 0 0 0 0 0 0 0 1 )
set e1 = ( 0 1 1 0 0 0 1 1 0 )
set e0 = ( 0 1 0 1 0 1 0 1 0 )
set nok = 0
set worst = 0
set k = 1
foreach a 0 1 2
  foreach b 0 1 2
    alterparam ia = $a
    alterparam ib = $b
    reset
    tran 5n 2.05u
    let h = 0.5 * v(vdd)[0]
    meas tran t_st when v(start)=$&h rise=1
    meas tran t_lat when v(xdut.xcore.lat)=$&h fall=1
    let tr = t_lat + 20n
    meas tran l_sgn find v(sgn) at=$&tr
    meas tran l_mag2 find v(mag2) at=$&tr
    meas tran l_mag1 find v(mag1) at=$&tr
    meas tran l_mag0 find v(mag0) at=$&tr
    let ok = ((l_sgn gt h) eq $es[$k]) and ((l_mag2 gt h) eq $e2[$k]) and ((l_mag1 gt h) eq $e1[$k]) and ((l_mag0 gt h) eq $e0[$k])
    let dt = (t_lat - t_st) * 1e6
    echo "code ia=$a ib=$b ok=$&ok latch_us=$&dt"
    let n = $nok + ok
    set nok = "$&n"
    let w = max($worst, dt)
    set worst = "$&w"
    let kk = $k + 1
    set k = "$&kk"
    destroy all
  end
end
echo "codes_latched = $nok"
if $nok = 9
  echo "t_latch_us = $worst"
end
.endc
.end

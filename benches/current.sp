* lockstrap current: average supply current from START to latch, nine codes
* Pins at 0, {mid} or 1 of VDD through {rsrc} and 2 pF; START at 137 ns, held
* high. Window: START rising to LAT (at the latches) falling. The current is
* that of the VDD source plus the charge that a strap at VDD or mid-level
* delivers into its pin (it comes from the same supply on the board); a strap
* at ground delivers none. Prints i_avg_ua, the worst of the nine.
.param vdd=1.8 mid=0.5
.param ia=0 ib=0
.param ka={ia<0.5?0:(ia<1.5?mid:1)}
.param kb={ib<0.5?0:(ib<1.5?mid:1)}
.param tst1=137n
.include fixture.inc
va sa 0 {ka*vdd}
vb sb 0 {kb*vdd}
* START rises once and stays high (a power-good signal: one decode only)
vst sts 0 pwl(0 0 {tst1} 0 {tst1+2n} {vdd})

.control
save v(start) v(xdut.xcore.lat) v(vdd) i(vdd) i(va) i(vb)
set worst = 0
foreach a 0 1 2
  foreach b 0 1 2
    alterparam ia = $a
    alterparam ib = $b
    reset
    tran 5n 2.05u
    let h = 0.5 * v(vdd)[0]
    meas tran t_st when v(start)=$&h rise=1
    meas tran t_lat when v(xdut.xcore.lat)=$&h fall=1
    meas tran i_vdd avg i(vdd) from=$&t_st to=$&t_lat
    meas tran i_pa avg i(va) from=$&t_st to=$&t_lat
    meas tran i_pb avg i(vb) from=$&t_st to=$&t_lat
    let itot = (-i_vdd + max(0, -i_pa) + max(0, -i_pb)) * 1e6
    echo "code ia=$a ib=$b i_ua=$&itot"
    let w = max($worst, itot)
    set worst = "$&w"
    destroy all
  end
end
echo "i_avg_ua = $worst"
.endc
.end

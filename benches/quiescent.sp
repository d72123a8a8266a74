* lockstrap quiescent: supply current after latch, powered down, nine codes
* Pins at 0, {mid} or 1 of VDD through {rsrc} and 2 pF; START at 137 ns and
* held high (a power-good signal: one decode only); CLK keeps running through
* the idle window, so the clock gate's own clocking counts (review finding R1).
* Window 2.5..3.5 us, after VALID (about 2.2 us). The current is that of the
* VDD source plus what a strap at VDD or mid-level delivers into its pin, so
* that leakage from a pin through an off sampler counts (a strap at ground
* delivers none). Prints iq_ua, the worst of the nine.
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
save v(valid) v(vdd) i(vdd) i(va) i(vb)
set worst = 0
foreach a 0 1 2
  foreach b 0 1 2
    alterparam ia = $a
    alterparam ib = $b
    reset
    tran 5n 3.5u
    meas tran q_valid find v(valid) at=2.5u
    meas tran q_vdd avg i(vdd) from=2.5u to=3.5u
    meas tran q_pa avg i(va) from=2.5u to=3.5u
    meas tran q_pb avg i(vb) from=2.5u to=3.5u
    let iq = (-q_vdd + max(0, -q_pa) + max(0, -q_pb)) * 1e6
    echo "code ia=$a ib=$b iq_code_ua=$&iq valid=$&q_valid"
    let w = max($worst, iq)
    set worst = "$&w"
    destroy all
  end
end
echo "iq_ua = $worst"
.endc
.end

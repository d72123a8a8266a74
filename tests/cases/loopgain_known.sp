* ==============================================================================
* loopgain_known: two-node loop with a known return ratio
* ==============================================================================
* T = gm Zp Z1 / (rf + Z1), Zp = Z2 || (rf + Z1)
.param gm=1m r2=100k c1=100f c2=50f rf=10k

* ---- loop: FG c1, OUT gm r2 c2, rf back --------------------------------------
ifg  0 fg  dc 0 ac 1
iout 0 out dc 0 ac 0
c1 fg  0 {c1}
g1 out 0 fg 0 {gm}
r2 out 0  {r2}
c2 out 0 {c2}
rf out fg {rf}
.include ../../benches/loopgain.inc

.control
* run 1: FG; run 2: OUT
ac dec 20 100k 10g
alter ifg  ac = 0
alter iout ac = 1
ac dec 20 100k 10g
* T at 1 MHz, 100 MHz, 1 GHz
let t  = loopgain(ac1.v(fg), ac1.v(out), ac2.v(fg), ac2.v(out))
let tr = real(t)
let ti = imag(t)
meas ac tr_1meg   find tr at=1e6
meas ac ti_1meg   find ti at=1e6
meas ac tr_100meg find tr at=1e8
meas ac ti_100meg find ti at=1e8
meas ac tr_1g     find tr at=1e9
meas ac ti_1g     find ti at=1e9
.endc
.end

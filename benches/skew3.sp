* ==============================================================================
* skew3: phase-line edges in the three-pin core
* ==============================================================================
.param vdd=1.8
.include fixture3_cosim.inc

* ---- straps: every L bus kicked, pin B at mid --------------------------------
va  sa 0 {vdd}
vb  sb 0 {0.5*vdd}
vc  sc 0 {vdd}
vst sts 0 pwl(0 0 137n 0 139n {vdd})

.control
save v(vdd) v(xdut.xcore.en) v(xdut.xcore.enb) v(xdut.xcore.smp) v(xdut.xcore.smpb)
+ v(xdut.xcore.az) v(xdut.xcore.azb) v(xdut.xcore.ev) v(xdut.xcore.evb)
+ v(xdut.xcore.lat) v(xdut.xcore.latb)
tran 1n 2.3u
let h = 0.5 * v(vdd)[0]
* ---- true rise against complement fall, VDD/2 --------------------------------
meas tran t_en  when v(xdut.xcore.en)=h   rise=1
meas tran c_en  when v(xdut.xcore.enb)=h  fall=1
meas tran t_smp when v(xdut.xcore.smp)=h  rise=1
meas tran c_smp when v(xdut.xcore.smpb)=h fall=1
meas tran t_az  when v(xdut.xcore.az)=h   rise=1
meas tran c_az  when v(xdut.xcore.azb)=h  fall=1
meas tran t_ev  when v(xdut.xcore.ev)=h   rise=1
meas tran c_ev  when v(xdut.xcore.evb)=h  fall=1
meas tran t_lat when v(xdut.xcore.lat)=h  rise=1
meas tran c_lat when v(xdut.xcore.latb)=h fall=1
* ---- true fall against complement rise ---------------------------------------
meas tran u_az  when v(xdut.xcore.az)=h   fall=1
meas tran d_az  when v(xdut.xcore.azb)=h  rise=1
meas tran u_ev  when v(xdut.xcore.ev)=h   fall=1
meas tran d_ev  when v(xdut.xcore.evb)=h  rise=1
meas tran u_lat when v(xdut.xcore.lat)=h  fall=1
meas tran d_lat when v(xdut.xcore.latb)=h rise=1
let sk = vector(8)
let sk[0] = abs(t_en - c_en)
let sk[1] = abs(t_smp - c_smp)
let sk[2] = abs(t_az - c_az)
let sk[3] = abs(t_ev - c_ev)
let sk[4] = abs(t_lat - c_lat)
let sk[5] = abs(u_az - d_az)
let sk[6] = abs(u_ev - d_ev)
let sk[7] = abs(u_lat - d_lat)
let w = 1e12 * vecmax(sk)
echo "skew_ps = $&w"
.endc
.end

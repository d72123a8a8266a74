* ==============================================================================
* gmid: lvt nfet and pfet sweeps, three lengths
* ==============================================================================
* models and corner put in front by gmid.py
.param vdd=1.62 wt=1 dv=0.01
.param adw={wt*0.29} pdw={2*(wt+0.29)}

* ---- gate sweep: VGS of n, VSG of p ------------------------------------------
vsup vp 0 {vdd}
vg   gn 0 0
egp gp 0 vp gn 1

* ---- nfets: drain at vdd/2, vdd/2 + dv ---------------------------------------
vn1a n1a 0 {vdd/2}
vn1b n1b 0 {vdd/2+dv}
vn2a n2a 0 {vdd/2}
vn2b n2b 0 {vdd/2+dv}
vn3a n3a 0 {vdd/2}
vn3b n3b 0 {vdd/2+dv}
xn1a n1a gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=0.5  ad={adw} as={adw} pd={pdw} ps={pdw}
xn1b n1b gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=0.5  ad={adw} as={adw} pd={pdw} ps={pdw}
xn2a n2a gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=0.75 ad={adw} as={adw} pd={pdw} ps={pdw}
xn2b n2b gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=0.75 ad={adw} as={adw} pd={pdw} ps={pdw}
xn3a n3a gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=1.0  ad={adw} as={adw} pd={pdw} ps={pdw}
xn3b n3b gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=1.0  ad={adw} as={adw} pd={pdw} ps={pdw}

* ---- pfets: drain at vdd/2, vdd/2 - dv ---------------------------------------
vp1a p1a 0 {vdd/2}
vp1b p1b 0 {vdd/2-dv}
vp2a p2a 0 {vdd/2}
vp2b p2b 0 {vdd/2-dv}
vp3a p3a 0 {vdd/2}
vp3b p3b 0 {vdd/2-dv}
xp1a p1a gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=0.5  ad={adw} as={adw} pd={pdw} ps={pdw}
xp1b p1b gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=0.5  ad={adw} as={adw} pd={pdw} ps={pdw}
xp2a p2a gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=0.75 ad={adw} as={adw} pd={pdw} ps={pdw}
xp2b p2b gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=0.75 ad={adw} as={adw} pd={pdw} ps={pdw}
xp3a p3a gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=1.0  ad={adw} as={adw} pd={pdw} ps={pdw}
xp3b p3b gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=1.0  ad={adw} as={adw} pd={pdw} ps={pdw}

.control
dc vg 0 1.62 0.01
* drain currents, positive
let in1a = 0 - i(vn1a)
let in1b = 0 - i(vn1b)
let in2a = 0 - i(vn2a)
let in2b = 0 - i(vn2b)
let in3a = 0 - i(vn3a)
let in3b = 0 - i(vn3b)
wrdata gmid_raw.txt in1a in1b in2a in2b in3a in3b i(vp1a) i(vp1b) i(vp2a) i(vp2b) i(vp3a) i(vp3b)
.endc
.end

* gm/ID of nfet_01v8_lvt and pfet_01v8_lvt, width 1 um, L = 0.5, 0.75 and 1 um
* Plain deck: gmid.py puts the kit's models and the corner (ss_cold: ss, 1.62 V,
* -40 C) in front of it and reads the table that it writes (gmid_raw.txt).
* Each device has |VDS| = vdd/2, source and body on their rail; a twin at
* |VDS| + 10 mV gives gds by difference. VG sweeps 0..vdd and the pfet's gate
* sits at vdd - VG, so VG is VGS of the nfets and VSG of the pfets. gm is the
* derivative of ID along the sweep (gmid.py).
.param vdd=1.62 wt=1 dv=0.01
.param adw={wt*0.29} pdw={2*(wt+0.29)}
vsup vp 0 {vdd}
vg gn 0 0
egp gp 0 vp gn 1
* nfets: drain sources vn<L><a|b>, a at vdd/2, b at vdd/2 + dv
vn1a n1a 0 {vdd/2}
vn1b n1b 0 {vdd/2+dv}
vn2a n2a 0 {vdd/2}
vn2b n2b 0 {vdd/2+dv}
vn3a n3a 0 {vdd/2}
vn3b n3b 0 {vdd/2+dv}
xn1a n1a gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=0.5 ad={adw} as={adw} pd={pdw} ps={pdw}
xn1b n1b gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=0.5 ad={adw} as={adw} pd={pdw} ps={pdw}
xn2a n2a gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=0.75 ad={adw} as={adw} pd={pdw} ps={pdw}
xn2b n2b gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=0.75 ad={adw} as={adw} pd={pdw} ps={pdw}
xn3a n3a gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=1.0 ad={adw} as={adw} pd={pdw} ps={pdw}
xn3b n3b gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l=1.0 ad={adw} as={adw} pd={pdw} ps={pdw}
* pfets: drain at vdd/2 (a) and vdd/2 - dv (b)
vp1a p1a 0 {vdd/2}
vp1b p1b 0 {vdd/2-dv}
vp2a p2a 0 {vdd/2}
vp2b p2b 0 {vdd/2-dv}
vp3a p3a 0 {vdd/2}
vp3b p3b 0 {vdd/2-dv}
xp1a p1a gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=0.5 ad={adw} as={adw} pd={pdw} ps={pdw}
xp1b p1b gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=0.5 ad={adw} as={adw} pd={pdw} ps={pdw}
xp2a p2a gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=0.75 ad={adw} as={adw} pd={pdw} ps={pdw}
xp2b p2b gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=0.75 ad={adw} as={adw} pd={pdw} ps={pdw}
xp3a p3a gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=1.0 ad={adw} as={adw} pd={pdw} ps={pdw}
xp3b p3b gp vp vp sky130_fd_pr__pfet_01v8_lvt w={wt} l=1.0 ad={adw} as={adw} pd={pdw} ps={pdw}
.control
dc vg 0 1.62 0.01
* Drain currents as positive numbers, nfet into its drain, pfet out of it.
let in1a = 0 - i(vn1a)
let in1b = 0 - i(vn1b)
let in2a = 0 - i(vn2a)
let in2b = 0 - i(vn2b)
let in3a = 0 - i(vn3a)
let in3b = 0 - i(vn3b)
wrdata gmid_raw.txt in1a in1b in2a in2b in3a in3b i(vp1a) i(vp1b) i(vp2a) i(vp2b) i(vp3a) i(vp3b)
.endc
.end

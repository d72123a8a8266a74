* ==============================================================================
* margin: every floating gate over the sixteen pin states
* ==============================================================================
.param vdd=1.8
.include fixture_cosim.inc

* ---- straps: sixteen decodes, 3 us apart -------------------------------------
* pin A steps every four decodes; pin B cycles its four levels every 12 us
va sa 0 pwl(0 0 11.037u 0 11.047u {0.48*vdd} 23.037u {0.48*vdd} 23.047u {0.52*vdd}
+ 35.037u {0.52*vdd} 35.047u {vdd})
vb sb 0 pwl(0 0 2.037u 0 2.047u {0.48*vdd} 5.037u {0.48*vdd} 5.047u {0.52*vdd}
+ 8.037u {0.52*vdd} 8.047u {vdd} 11.037u {vdd} 11.047u 0 12u 0 r=0)
* START every 3 us, held 1 us
vst sts 0 pulse(0 {vdd} 137n 2n 2n 1u 3u)

.control
set wr_singlescale
set wr_vecnames
* ---- phases and the nine floating gates --------------------------------------
save v(xdut.xcore.en) v(xdut.xcore.az) v(xdut.xcore.ev) v(xdut.xcore.lat)
+ v(xdut.xcore.xmsb_fg_ea) v(xdut.xcore.xmsb_fg_u025) v(xdut.xcore.xlsb_fg_u075)
+ v(xdut.xcore.xlsb_fg_u125) v(xdut.xcore.xlsb_fg_u175) v(xdut.xcore.xmsb_fg_sgn)
+ v(xdut.xcore.xmsb_fg_mag2) v(xdut.xcore.xmsb_fg_mag1) v(xdut.xcore.xlsb_fg_mag0)
* print step 10 ns: half the CPU of 1 ns, margins within 0.1 mV
tran 10n 47.3u
let en = v(xdut.xcore.en)
let az = v(xdut.xcore.az)
let ev = v(xdut.xcore.ev)
let lat = v(xdut.xcore.lat)
let fg_ea = v(xdut.xcore.xmsb_fg_ea)
let fg_u025 = v(xdut.xcore.xmsb_fg_u025)
let fg_u075 = v(xdut.xcore.xlsb_fg_u075)
let fg_u125 = v(xdut.xcore.xlsb_fg_u125)
let fg_u175 = v(xdut.xcore.xlsb_fg_u175)
let fg_sgn = v(xdut.xcore.xmsb_fg_sgn)
let fg_mag2 = v(xdut.xcore.xmsb_fg_mag2)
let fg_mag1 = v(xdut.xcore.xmsb_fg_mag1)
let fg_mag0 = v(xdut.xcore.xlsb_fg_mag0)
* ---- fg.data, read by benches/margin.py --------------------------------------
wrdata fg.data en az ev lat fg_ea fg_u025 fg_u075 fg_u125 fg_u175 fg_sgn fg_mag2 fg_mag1 fg_mag0
.endc
.end

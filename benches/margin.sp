* lockstrap margin: every floating gate over the sixteen pin states
* One continuous run of sixteen decodes, 3 us apart (START at 137 ns + 3k us,
* held 1 us), in the order ia = 0..3 (pin A at 0, 0.48, 0.52, 1 VDD) outer and
* ib = 0..3 (pin B) inner, through {rsrc} and 2 pF. The straps change 1.9 us
* after each START (the code is latched) and settle for ten time constants
* before the next auto-zero ends. The sequencer is the RTL by d_cosim
* (fixture_cosim.inc). The run writes fg.data in its folder: time, the buffered
* phase lines en az ev lat, and the nine floating gates. The post script
* benches/margin.py cuts it at each wake (en rising), reads every FG just before
* AZ opens (its trip point) and at the closing edge of LAT, and prints worst_mv
* (negative where a stage decides wrong), worst_<stage>_mv, fg_min_v and
* fg_max_v over EV and power-down, and fg_over_vdd_v = fg_max_v - VDD.
.param vdd=1.8
.include fixture_cosim.inc
* pin A steps every four decodes; pin B cycles its four levels every 12 us
va sa 0 pwl(0 0 11.037u 0 11.047u {0.48*vdd} 23.037u {0.48*vdd} 23.047u {0.52*vdd}
+ 35.037u {0.52*vdd} 35.047u {vdd})
vb sb 0 pwl(0 0 2.037u 0 2.047u {0.48*vdd} 5.037u {0.48*vdd} 5.047u {0.52*vdd}
+ 8.037u {0.52*vdd} 8.047u {vdd} 11.037u {vdd} 11.047u 0 12u 0 r=0)
vst sts 0 pulse(0 {vdd} 137n 2n 2n 1u 3u)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.en) v(xdut.xcore.az) v(xdut.xcore.ev) v(xdut.xcore.lat)
+ v(xdut.xcore.fg_ea) v(xdut.xcore.fg_u025) v(xdut.xcore.xlsb.fg_u075) v(xdut.xcore.xlsb.fg_u125)
+ v(xdut.xcore.xlsb.fg_u175) v(xdut.xcore.fg_sgn) v(xdut.xcore.fg_mag2) v(xdut.xcore.fg_mag1)
+ v(xdut.xcore.xlsb.fg_mag0)
tran 1n 47.3u
let en = v(xdut.xcore.en)
let az = v(xdut.xcore.az)
let ev = v(xdut.xcore.ev)
let lat = v(xdut.xcore.lat)
let fg_ea = v(xdut.xcore.fg_ea)
let fg_u025 = v(xdut.xcore.fg_u025)
let fg_u075 = v(xdut.xcore.xlsb.fg_u075)
let fg_u125 = v(xdut.xcore.xlsb.fg_u125)
let fg_u175 = v(xdut.xcore.xlsb.fg_u175)
let fg_sgn = v(xdut.xcore.fg_sgn)
let fg_mag2 = v(xdut.xcore.fg_mag2)
let fg_mag1 = v(xdut.xcore.fg_mag1)
let fg_mag0 = v(xdut.xcore.xlsb.fg_mag0)
wrdata fg.data en az ev lat fg_ea fg_u025 fg_u075 fg_u125 fg_u175 fg_sgn fg_mag2 fg_mag1 fg_mag0
.endc
.end

* The board around the decoder in the whole-decoder benches: supply, strap
* networks, clock, reset and START resistors, output loads. Included by
* fixture.inc (sequencer as kit cells) and fixture_cosim.inc (sequencer as
* RTL by d_cosim). Each deck adds its own sources: va (node sa) and vb (sb),
* the straps of pins A and B as fractions of {vdd}, and vst (sts), START.
.param rsrc=100k cpin=2p
vdd vdd 0 {vdd}
* straps through rsrc, with the board's and pad's cpin at each pin
ra sa pa {rsrc}
cpa pa 0 {cpin}
rb sb pb {rsrc}
cpb pb 0 {cpin}
* clock (20 MHz) from a 1 kOhm source with 2 ns edges; reset and START from
* 1 kOhm sources (vrst in the fixtures, vst in the decks)
vclk clks 0 pulse(0 {vdd} 25n 2n 2n 23n 50n)
rclk clks clk 1k
rrst rsts rst_n 1k
rst sts start 1k
* outputs load: the regulator's setting inputs and their wiring
cl_sgn sgn 0 20f
cl_mag2 mag2 0 20f
cl_mag1 mag1 0 20f
cl_mag0 mag0 0 20f
cl_valid valid 0 20f

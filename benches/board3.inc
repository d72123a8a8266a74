* ==============================================================================
* board3: supply, three straps, clock and loads of lockstrap3
* ==============================================================================
.param rsrc=100k cpin=2p
vdd vdd 0 {vdd}

* ---- straps: va, vb, vc in each deck -----------------------------------------
ra  sa pa {rsrc}
cpa pa 0  {cpin}
rb  sb pb {rsrc}
cpb pb 0  {cpin}
rc  sc pc {rsrc}
cpc pc 0  {cpin}

* ---- clock, reset, START -----------------------------------------------------
* 20 MHz, 2 ns edges
vclk clks 0     pulse(0 {vdd} 25n 2n 2n 23n 50n)
rclk clks clk   1k
* vrst in the fixture, vst in the deck
rrst rsts rst_n 1k
rst  sts  start 1k

* ---- output loads ------------------------------------------------------------
* regulator setting inputs
cl_sgn   sgn   0 20f
cl_mag3  mag3  0 20f
cl_mag2  mag2  0 20f
cl_mag1  mag1  0 20f
cl_mag0  mag0  0 20f
cl_valid valid 0 20f

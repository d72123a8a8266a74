* Fixture of the whole-decoder benches with the sequencer as transistors: the
* top cell lockstrap, whose ls_seq is the Yosys netlist of kit cells.
* Reset is low from the start (the operating point holds every flop in reset)
* and released at 61 ns.
.include board.inc
* The kit cells' flops miscount at ngspice's default time-step control
* (trtol = 7): the sequence came out one to four cycles short at tt and ff.
* trtol = 1 gives the edges and idle current of a 0.1 ns fixed-step run.
.option trtol=1
.include ../ip/lockstrap.spice
vrst rsts 0 pwl(0 0 60n 0 62n {vdd})
xdut vdd 0 pa pb clk rst_n start sgn mag2 mag1 mag0 valid lockstrap

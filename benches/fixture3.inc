* ==============================================================================
* fixture3: whole three-pin decoder, sequencer as kit cells
* ==============================================================================
.include board3.inc
* trtol 1: kit flops miscount at 7
.option trtol=1
.include ../ip/lockstrap3.spice
* reset released at 61 ns
vrst rsts 0 pwl(0 0 60n 0 62n {vdd})
xdut vdd 0 pa pb pc clk rst_n start sgn mag3 mag2 mag1 mag0 valid lockstrap3

* ls_latch: output latch of one code bit (hand-written)
* lockstrap architecture, section 4: loaded only while LAT, always powered,
* holds the code through power-down.
*
* D     decision of a main stage (valid inside EV only)
* LAT   high: transparent; low: holds (LATB its complement, from ls_phase)
* Q QB  held bit and its complement
*
* Sizes: standard-Vt devices at L = 0.5 um keep the leakage of an always-on
* cell small at ff, 125 C (the TGs' pfets at 0.25 um: a standard pfet leaks
* about 0.2 uA/um off at 0.15 um there, and the input TG may hold VDD across); the latch has 100 ns (two cycles of LAT) to load, so
* speed is of no concern. The input TG is wider than the feedback TG's devices
* and the forward inverter is stronger than the feedback inverter, so a new D
* overwrites the held state at ss_cold whichever state it starts from.
.subckt ls_latch D LAT LATB Q QB VDD VSS
* input transmission gate, on while LAT
xti_n D LAT X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti_p D LATB X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* forward inverter X -> XB
xi1_n XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1_p XB X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak feedback inverter XB -> XF, long channel so D wins while LAT
xi2_n XF XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2_p XF XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* feedback transmission gate, on while LAT is low
xtf_n XF LATB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtf_p XF LAT X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output buffers: Q = X, QB = not X, each driving a pin of the chip's regulator
xo1_n Q XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo1_p Q XB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2_n QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2_p QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ls_latch

* ==============================================================================
* ls_latch: output latch of one code bit
* ==============================================================================
.subckt ls_latch D LAT LATB Q QB VDD VSS

* ---- input gate D -> X, on while LAT -----------------------------------------
* wider than feedback gate: D wins
xti_n D  LAT  X   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* L 0.25: VDD across in hold
xti_p D  LATB X   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---- forward inverter X -> XB ------------------------------------------------
* L 0.5: always powered, low leakage
xi1_n XB X    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1_p XB X    VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58

* ---- feedback inverter XB -> XF ----------------------------------------------
* weak, L 1: D overwrites it
xi2_n XF XB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2_p XF XB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- feedback gate XF -> X, on while LAT low ---------------------------------
xtf_n XF LATB X   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtf_p XF LAT  X   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- outputs Q = X, QB = not X -----------------------------------------------
* regulator setting inputs
xo1_n Q  XB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58
xo1_p Q  XB   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
xo2_n QB Q    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2_p QB Q    VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends ls_latch

* ==============================================================================
* ls_fginv_pre: pre-input floating-gate stage with gated D, DB
* ==============================================================================
.subckt ls_fginv_pre FG D DB AZ AZB EV EVB EN ENB VDD VSS

* ---- core --------------------------------------------------------------------
xc   FG  OUT AZ AZB EN ENB VDD VSS ls_fginv_core

* ---- output gate: DB = NAND(EV, OUT) -----------------------------------------
* long OUT nfet: threshold above trip, no D glitch
xna  DB  OUT NA  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xne  NA  EV  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa  DB  OUT VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpe  DB  EV  VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- D driver ----------------------------------------------------------------
* up to 14 units and wiring, 180 fF
xdp  D   DB  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=0.25 ad=0.29   as=0.29   pd=2.58 ps=2.58
xdn  D   DB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
.ends ls_fginv_pre

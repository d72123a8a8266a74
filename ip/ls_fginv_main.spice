* ==============================================================================
* ls_fginv_main: main floating-gate stage with gated Q, QB
* ==============================================================================
.subckt ls_fginv_main FG Q QB AZ AZB EV EVB EN ENB VDD VSS

* ---- core --------------------------------------------------------------------
xc   FG  OUT AZ AZB EN ENB VDD VSS ls_fginv_core

* ---- output gate: QB = NAND(EV, OUT) -----------------------------------------
* long OUT nfet: Q low while OUT waits
xna  QB  OUT NA  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xne  NA  EV  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa  QB  OUT VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpe  QB  EV  VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- Q driver ----------------------------------------------------------------
* one latch input, 5 fF
xqp  Q   QB  VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn  Q   QB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ls_fginv_main

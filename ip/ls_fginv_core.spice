* ==============================================================================
* ls_fginv_core: auto-zeroed lvt inverter, reset switch, power gate
* ==============================================================================
.subckt ls_fginv_core FG OUT AZ AZB EN ENB VDD VSS

* ---- inverter FG -> OUT ------------------------------------------------------
* lvt pair: trip 0.44 VDD at ss_cold; least gate area on FG
xn   OUT FG  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp   OUT FG  VP  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* header: L 0.25 for idle leakage, 11 mV drop
xh   VP  ENB VDD VDD sky130_fd_pr__pfet_01v8     w=1.5  l=0.25 ad=0.435  as=0.435  pd=3.58 ps=3.58
* idle clamp, OUT and FG to VSS
xcl  OUT ENB VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- reset switch FG - OUT ---------------------------------------------------
* lvt n side: conducts alone at ss_cold
xsn  FG  AZ  OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* standard p: lvt leaks at ff_hot; W 0.84 halves injection
xsp  FG  AZB OUT VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ls_fginv_core

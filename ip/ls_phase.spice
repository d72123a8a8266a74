* ==============================================================================
* ls_phase: phase-line drivers, true and complement
* ==============================================================================
.subckt ls_phase en_i rel_i smp_i az_i ev_i lat_i EN ENB RELB SMP SMPB AZ AZB EV EVB LAT LATB CP CN VDD VSS

* ---- one matched pair a phase ------------------------------------------------
* power gates, output clamps
xen  en_i  EN    ENB  VDD VSS ls_phase_pair
* bus clamps; true side unused
xrel rel_i rel_t RELB VDD VSS ls_phase_pair
* sampling gates
xsmp smp_i SMP   SMPB VDD VSS ls_phase_pair
* reset switches: one finger, its edge sets the switch's charge split
xaz  az_i  AZ    AZB  VDD VSS ls_phase_pair_az
* return switches, output gates
xev  ev_i  EV    EVB  VDD VSS ls_phase_pair
* output latches
xlat lat_i LAT   LATB VDD VSS ls_phase_pair
* control plates: CP up, CN down
xcp  ev_i  CP    CN   VDD VSS ls_phase_pair
.ends ls_phase

* ==============================================================================
* ls_phase_pair: true and complement drivers, matched edges
* ==============================================================================
.subckt ls_phase_pair IN T C VDD VSS
* every pfet L 0.25: idle leakage

* ---- true path IN -> m -> T --------------------------------------------------
* small: loads xb only
xa_n m  IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa_p m  IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58
* two fingers: 100..300 fF lines, ns edges at ss_cold
xb_n1 T m   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xb_n2 T m   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xb_p1 T m   VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
xb_p2 T m   VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---- complement path IN -> k -> C --------------------------------------------
* always-on gate: delay of xa
xt_n IN VDD k   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt_p IN VSS k   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58
* as xb
xc_n1 C k   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xc_n2 C k   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xc_p1 C k   VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
xc_p2 C k   VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends ls_phase_pair

* ==============================================================================
* ls_phase_pair_az: one finger a side, for the reset switches
* ==============================================================================
.subckt ls_phase_pair_az IN T C VDD VSS
* ---- true path IN -> m -> T --------------------------------------------------
xa_n m  IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa_p m  IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58
* one finger: 70 fF lines, injection below 1 mV at ff_hot
xb_n T  m   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xb_p T  m   VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---- complement path IN -> k -> C --------------------------------------------
xt_n IN VDD k   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt_p IN VSS k   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.25 ad=0.29  as=0.29  pd=2.58 ps=2.58
xc_n C  k   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xc_p C  k   VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends ls_phase_pair_az

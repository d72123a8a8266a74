* ls_phase: switch drivers of every phase line, both polarities (hand-written)
* lockstrap architecture, section 4.
*
* Inputs are the sequencer's registered outputs (kit flops, weak drive):
*   en_i rel_i smp_i az_i ev_i lat_i
* Outputs drive the switch gates of the whole decoder:
*   EN ENB    inverter power gating and output clamps (9 stages)
*   RELB      bus clamps to VSS in idle (4 samplers)
*   SMP SMPB  sampling TGs (4 samplers)
*   AZ AZB    reset TGs of the 9 floating gates
*   EV EVB    return switches and output gates in EV
*   LAT LATB  the 4 output latches
*   CP CN     control plates: CP steps VSS -> VDD in EV, CN VDD -> VSS
*             (one unit a stage, so their own drivers keep them clean rails)
*
* Every pair is made by ls_phase_pair: the true output through two inverters,
* the complement through an always-on TG and one inverter, so that the TG's
* delay stands in for the first inverter and the two edges cross together.
* Matched edges matter most on AZ/AZB: the n and p halves of each reset TG
* then inject opposite charges into the floating gate at the same moment.
.subckt ls_phase en_i rel_i smp_i az_i ev_i lat_i EN ENB RELB SMP SMPB AZ AZB EV EVB LAT LATB CP CN VDD VSS
xen en_i EN ENB VDD VSS ls_phase_pair
xrel rel_i rel_t RELB VDD VSS ls_phase_pair
xsmp smp_i SMP SMPB VDD VSS ls_phase_pair
xaz az_i AZ AZB VDD VSS ls_phase_pair
xev ev_i EV EVB VDD VSS ls_phase_pair
xlat lat_i LAT LATB VDD VSS ls_phase_pair
xcp ev_i CP CN VDD VSS ls_phase_pair
.ends ls_phase

* One matched pair of drivers. Loads are 50..250 fF of gates and wiring; the
* last stages (n 1/0.15, p 2/0.25 um) give edges of a few ns at ss_cold, short
* against the 50 ns clock. Standard-Vt devices: these cells stay powered in
* idle, where their leakage counts against 2 uA at ff_hot; a standard pfet
* leaks about 0.2 uA/um off at ff_hot at L = 0.15 um and 35 pA/um at 0.25 um,
* so every pfet is 0.25 um long.
.subckt ls_phase_pair IN T C VDD VSS
* true path, first inverter (small: it only loads the second)
xa_n m IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa_p m IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* true path, output inverter
xb_n T m VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb_p T m VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* complement path: always-on TG, its delay close to that of xa
xt_n IN VDD k VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt_p IN VSS k VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* complement path, output inverter, as xb
xc_n C k VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_p C k VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ls_phase_pair

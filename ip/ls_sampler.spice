* ==============================================================================
* ls_sampler: pin sampler of one plate bus
* ==============================================================================
.subckt ls_sampler PIN BUS SMP SMPB RET RETB RELB RAIL VDD VSS

* ---- sampling gate PIN - BUS -------------------------------------------------
* lvt n: mid level at ss_cold
xms_n PIN SMP  BUS  VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
* lvt p, L 2: idle leakage at ff_hot
xms_p PIN SMPB BUS  VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---- return switch BUS - RAIL ------------------------------------------------
* gate: one cell for both rails
xmr_n BUS RET  RAIL VSS sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* L 0.25: VDD across in idle
xmr_p BUS RETB RAIL VDD sky130_fd_pr__pfet_01v8     w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---- idle clamp BUS to VSS ---------------------------------------------------
xmi   BUS RELB VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- pre-charge: follower of PIN, while REL, not SMP, not EV --------------------
* off in idle: bus at VSS
xpr   VDD RELB PR1  VDD sky130_fd_pr__pfet_01v8     w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
* off in SMP: pin undisturbed
xps   PR1 SMP  PR2  VDD sky130_fd_pr__pfet_01v8     w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
* off in EV: return unopposed
xpe   PR2 RET  PR3  VDD sky130_fd_pr__pfet_01v8     w=2   l=0.25 ad=0.58  as=0.58  pd=4.58 ps=4.58
* pin sees a gate only; lvt, L 1: nearest PIN in a cycle
xpf   PR3 PIN  BUS  VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
.ends ls_sampler

* ==============================================================================
* wire_loads_core.spice: flat extraction of the small core
* ==============================================================================
* ls_core, extracted by Magic
.subckt ls_core IN VSS
X0 l1 IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 xa_x l1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
* l1: 10 + 2 + 1 + 0.5 = 13.5 fF
C0 l1 VSS 10f
C1 l1 l2 2e-15
C2 l1 net_12_5 1f
C3 xa_x l1 0.5f
* l2: 2 + 5 = 7 fF
C4 l2 VSS 5f
* l3, not matched by LVS, named after its place: 1 + 3 = 4 fF
C5 net_12_5 VSS 3f
C6 IN VSS 0.7f
.ends ls_core

* ==============================================================================
* wire_loads_leaf.spice: flat extraction of the small leaf
* ==============================================================================
* ls_leaf, extracted by Magic
.subckt ls_leaf A B VSS
X0 x A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
* A: 1.5 + 0.5 + 0.25 = 2.25 fF; B: 0.5 + 1 = 1.5 fF
C0 A VSS 1.5f
C1 A B 0.5f
C2 B VSS 1f
C3 A x 0.25f
C4 x VSS 0.1f
.ends ls_leaf

* ==============================================================================
* wire_loads_drv.spice: flat extraction of the small driver
* ==============================================================================
* ls_drv, extracted by Magic
.subckt ls_drv IN OUT OUTB VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
* OUT: 0.75 + 0.25 = 1.0 fF; OUTB: 0.55 + 0.25 = 0.8 fF
C0 OUT VSS 0.75f
C1 OUTB VSS 0.55f
C2 OUT OUTB 0.25f
C3 IN VSS 0.3f
.ends ls_drv

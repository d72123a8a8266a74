* ==============================================================================
* wire_loads_schematic.spice: a small core of two cells
* ==============================================================================
.subckt ls_drv IN OUT OUTB VSS
.ends ls_drv

.subckt ls_leaf A B VSS
.ends ls_leaf

* ---- the core: one driver, its two lines, two leaves ----------------------------
.subckt ls_core IN VSS
xd IN l1 l2 VSS ls_drv
xa l1 l2 VSS    ls_leaf
xb l1 l3 VSS    ls_leaf
.ends ls_core

* ==============================================================================
* wire_loads_bench.sp: the small core's leaves, extracted, on a driver
* ==============================================================================
vin in 0 pwl(0 0 1n 1.8)
xd  in n1 n2 0 ls_drv
xa  n1 n2 0
+   ls_leaf
xb  n1 n3 0 ls_leaf
.include ../build/wire_loads/wire_loads_bench.inc
.end

* ls_lsb_path: the LSB path, MAG0 with its three pre-input stages (hand-written)
* lockstrap architecture, sections 3, 4 and 8. It holds the finest decision
* step of the decoder (78 mV ideal at 1.62 V) and is the block that is drawn
* and extracted. U175 is shared: its D line also feeds MAG2 and MAG1.
*
* PA_L PA_H PB_L PB_H  plate buses of pins A and B (L returns to VSS, H to VDD in EV)
* CP CN                control plates (CP VSS -> VDD, CN VDD -> VSS in EV)
* AZ AZB EV EVB EN ENB phase lines from ls_phase
* D_U175               U175's decision line, reset low, to MAG2 and MAG1
* MAG0                 MAG0's decision ([f > 0]), valid in EV, to its latch
* Its children come from their own files (ip/, ip/arrays/), which ls_core includes.
.subckt ls_lsb_path PA_L PA_H PB_L PB_H CP CN AZ AZB EV EVB EN ENB D_U175 MAG0 VDD VSS
* U075 decides A+B >= 0 (f = 4xA + 4xB - 3); its D line enters MAG0 with -5
xu075 fg_u075 d_u075 db_u075 AZ AZB EV EVB EN ENB VDD VSS ls_fginv_pre
xa075 fg_u075 PA_L PB_H CN VSS ls_arr_u075
* U125 decides A+B >= 1 (f = 4xA + 4xB - 5); its DB line enters MAG0 with +1
xu125 fg_u125 d_u125 db_u125 AZ AZB EV EVB EN ENB VDD VSS ls_fginv_pre
xa125 fg_u125 PA_H PB_L CP VSS ls_arr_u125
* U175 decides A+B = 2 (f = 4xA + 4xB - 7); D line to MAG0 (-4), MAG2 (-8), MAG1 (-2)
xu175 fg_u175 D_U175 db_u175 AZ AZB EV EVB EN ENB VDD VSS ls_fginv_pre
xa175 fg_u175 PA_H PB_H CN VSS ls_arr_u175
* MAG0 decides v odd (f = 4xA + 4xB - 5 U075 + U125 - 4 U175 - 1)
xmag0 fg_mag0 MAG0 mag0_b AZ AZB EV EVB EN ENB VDD VSS ls_fginv_main
xamag0 fg_mag0 PA_L PB_L CP d_u075 db_u125 D_U175 VSS ls_arr_mag0
* estimated wire loads (doc/wire_loads.md): decision lines inside the block,
* about 100 um of metal2 each
cw_d075 d_u075 VSS 8f
cw_db125 db_u125 VSS 8f
cw_d175 D_U175 VSS 8f
.ends ls_lsb_path

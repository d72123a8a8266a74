* ls_fginv_pre: auto-zeroed floating-gate inverter of a pre-input stage
* (lockstrap architecture, sections 2, 4 and 6; design review R2, R4, R5).
* Hand-written. Sizes come from the gm/ID table of tools/gmid at ss_cold
* (doc/gmid_ss_cold.csv) and from block runs with the stage's own array.
*
* FG   floating gate: top plates of the stage's array (ls_arr_<stage>)
* D    EV AND OUT: low outside EV, rises in EV when the stage decides 1
*      (FG below its trip point, OUT high); drives up to 14 units + wiring
* DB   NAND(EV, OUT): high outside EV; drives up to 2 units + wiring
* AZ AZB   reset switch FG-OUT, closed while AZ high (AZ and idle)
* EV EVB   evaluate; EVB is not used by this gate form (the port list is
*          the same for every stage and its phase driver)
* EN ENB   power: EN high runs the inverter, EN low (idle) gates it off and
*          clamps OUT, hence FG through the closed switch, to VSS
*
* Every MOS: ad = as = w*0.29, pd = ps = 2*(w+0.29) (one contacted diffusion
* each side).
.subckt ls_fginv_pre FG D DB AZ AZB EV EVB EN ENB VDD VSS

* ---- core inverter: FG -> OUT -------------------------------------------
* nfet_01v8_lvt: at ss_cold the lvt pair needs 0.57 + 0.66 V against 1.62 V
* (review R2); standard devices sit below threshold at the trip point.
* W = 0.42 (the lvt nfet's minimum) and L = 0.5: the gate area on FG is
* what the array sees as parasitic and what carries the output's pull-back,
* so both devices are as small as the kit allows at L = 0.5. At ss_cold the
* trip point is 0.44 VDD, ID/W = 5.5 uA/um, gm/ID about 14 /V (moderate
* inversion, doc/gmid_ss_cold.csv): gm about 44 uS with both devices, which
* sets the auto-zero time constant (C_FG / gm about 5 ns for 19 units).
* At tt the pair draws about 8 uA at its trip point (budget 12 uA).
* FG parasitics of the cell (gates, switch junctions and overlaps): about
* 2.8 fF at every corner. Output pull-back on FG for a 100..110 mV step on
* U075's 9 units: 1.5 mV rising and 1.4 mV falling output at ss_cold,
* 2.4 / 1.9 mV at tt, 3.1 / 2.2 mV at ff_hot (budget 4 mV ss_cold, 8 mV tt).
* Here L = 0.5 gives less pull-back than L = 0.75 or 1: at a fixed W the
* overlap charge is the same and the channel charge grows with L.
xn OUT FG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet_01v8_lvt, same W and L: at VSG = 0.9 V and L = 0.5 the lvt pfet's
* ID/W at ss_cold is close to the nfet's at VGS = 0.72 V (gm/ID table), so
* an equal pair trips at 0.44 VDD (ss_cold), 0.44 (tt), 0.45 (ff_hot),
* near the 0.46 VDD that the FG range budget assumes. L = 1 would need a
* 3x wider pfet (5x less current per um at L = 1) and triple its gate area.
xp OUT FG VP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* header, gate ENB: on while EN. Standard pfet_01v8, L = 0.25: at ff_hot
* an L = 0.15 pfet leaks about 0.2 uA/um off, L = 0.25 about 35 pA/um (block
* run in idle), against 0.6 uA for all gated blocks. In triode with
* VSG = VDD, W = 1.5 drops about 11 mV at ss_cold, so the lvt pair keeps its
* headroom.
xh VP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
* output clamp, gate ENB: OUT -> VSS in idle; with AZ closed FG follows
* to VSS (review R4). Minimum size: it only holds a gated-off node.
xcl OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- reset switch FG-OUT (transmission gate) ---------------------------
* n side, nfet_01v8_lvt, minimum W and L: it carries the switch in every
* state, since FG and OUT always have one of them low enough (at the trip
* point VGS = 0.56 VDD, 0.3 V above the lvt threshold at ss_cold; from VSS
* or from VDD one terminal is near VSS). A standard nfet would sit near
* threshold at ss_cold (review R2). Kept minimal: its junction and overlap
* sit on FG and its channel charge is what it injects when AZ opens.
xsn FG AZ OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p side, standard pfet_01v8, W = 0.42 (its overlap on AZB cancels the n
* side's on AZ), L = 0.5. Not lvt: with AZ open, OUT at VDD and FG near
* VSS (U075's largest fall) an lvt pfet at ff_hot (1.98 V, 125 C) has no
* threshold left: L = 0.5 leaks 79 nA into FG, L = 1 8.8 nA, L = 2 still
* moves FG 13 mV over EV; the standard pfet leaks 10 pA there (operating
* point runs of the block). It only helps the n side near VDD.
xsp FG AZB OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- output gate: DB = NAND(EV, OUT), D = NOT DB -------------------------
* With EV low the series nfet on EV is off, so OUT sitting at its trip
* point in AZ draws no crowbar current, and DB is held high, D low.
* The OUT nfet is long (L = 0.5) and the pfets are wide against it, so the
* NAND's threshold on OUT sits above the inverter's trip point: when EV
* rises before the stage has decided (OUT at trip), DB sags only slowly
* (at ss_cold to 0.69 VDD after 30 ns, block run) and D does not glitch
* into the arrays that it drives. Standard devices: low leakage in idle at
* ff_hot; once the stage decides, the gate sees OUT near the rails.
xna DB OUT NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xne NA EV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa DB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpe DB EV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* D driver: D_U175 drives 14 units (157 fF at cap high) plus about 20 fF
* of wiring and bottom-plate straps; W = 1 / 0.5 pulls that to the rails
* in a few ns at ss_cold. The pfet is off with D low in idle: L = 0.25, not
* 0.15, for its leakage at ff_hot (as the header).
xdp D DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn D DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ls_fginv_pre

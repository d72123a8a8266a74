* ls_fginv_main: auto-zeroed floating-gate inverter of a main stage
* (lockstrap architecture, sections 2, 4 and 6; design review R2, R4, R5).
* Hand-written. Sizes come from the gm/ID table of tools/gmid at ss_cold
* (doc/gmid_ss_cold.csv) and from block runs with the stage's own array.
*
* FG   floating gate: top plates of the stage's array (13..19 units)
* Q    EV AND OUT: low outside EV, high in EV when FG ends below its trip
* QB   NAND(EV, OUT): high outside EV; Q or QB feeds one latch input
*      (about 5 fF with wiring)
* AZ AZB   reset switch FG-OUT, closed while AZ high (AZ and idle)
* EV EVB   evaluate; EVB is not used by this gate form (the port list is
*          the same for every stage and its phase driver)
* EN ENB   power: EN high runs the inverter, EN low (idle) gates it off and
*          clamps OUT, hence FG through the closed switch, to VSS
*
* The core is the pre-stage's (ls_fginv_pre), kept at the same sizes for
* the reasons given beside each device: a main array is larger (13..19
* units, 120..213 fF), so the same core's FG parasitics (about 2.8 fF) and
* pull-back weigh less than in a 9-unit pre-stage, and its auto-zero, about
* C_FG / gm = 5 ns at ss_cold, is far inside 300 ns. Longer devices would
* add gate area on FG (margin) and buy nothing the stage needs. Only the
* output gate differs: it drives one latch input, not a row of plates.
*
* Every MOS: ad = as = w*0.29, pd = ps = 2*(w+0.29) (one contacted diffusion
* each side).
.subckt ls_fginv_main FG Q QB AZ AZB EV EVB EN ENB VDD VSS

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

* ---- output gate: QB = NAND(EV, OUT), Q = NOT QB -------------------------
* With EV low the series nfet on EV is off, so OUT sitting at its trip
* point in AZ draws no crowbar current, and QB is held high, Q low.
* The OUT nfet is long (L = 0.5) against the pfets, so the NAND's
* threshold on OUT sits above the inverter's trip point and Q stays low
* while OUT waits at trip for the pre-stages. Standard devices for low idle
* leakage at ff_hot.
* The load is one latch input (about 5 fF), so every device is minimum
* width; QB also drives the Q inverter.
xna QB OUT NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xne NA EV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa QB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpe QB EV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Q driver: 5 fF of latch input and wiring; minimum widths switch it in
* about 1 ns at ss_cold. The pfet is off with Q low in idle: L = 0.25, not
* 0.15, for its leakage at ff_hot (as the header).
xqp Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ls_fginv_main

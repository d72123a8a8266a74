* ls_sampler: pin sampler of one plate bus (hand-written)
* lockstrap architecture, sections 2, 4 and 6; review findings R6 and R7.
*
* PIN   strap pin (through up to 100 kOhm and 2 pF on the board)
* BUS   plate bus: bottom plates of the unit capacitors of this pin
* SMP   sample (AZ phase): BUS follows PIN through a transmission gate
* RET   evaluate: BUS returns to RAIL (VSS for an L bus, VDD for an H bus)
* RELB  high in idle: BUS held at VSS
* Each signal comes with its complement (SMPB, RETB) from ls_phase.
*
* Sizes, from runs at ss (1.62 V, -40 C) and ff (1.98 V, 125 C):
* - the TG must pass a mid-level (0.48..0.52 VDD) where both lvt devices are
*   near threshold (R7): n 4/0.5 with p 2/2 gives about 5 kOhm at 0.52 VDD and
*   2.6 kOhm at 0.48 VDD at ss_cold, so Ron * Cbus (<= 0.55 pF) <= 3 ns against
*   the 30 ns budget; the pin's own 100 kOhm * 2 pF dominates the settling.
* - pfet_01v8_lvt leaks about 1 uA/um at L = 0.35 um, 25 nA/um at 1 um and
*   5 nA/um at 2 um (ff, 125 C, 1.98 V across): in idle the pin may sit at VDD
*   with BUS at VSS, so the p side is 2 um long (about 10 nA a sampler).
* - nfet_01v8_lvt at L = 0.5 um leaks about 0.2 nA/um at ff_hot.
* - return and idle switches pass a rail with full gate drive, so standard-Vt
*   devices (low leakage): Ron about 2 kOhm at ss_cold, Ron * Cbus about 1 ns.
*   The return pfet of an H bus has VDD across it in idle (bus at VSS): at
*   L = 0.15 um it would leak about 0.4 uA at ff_hot, so it is 0.25 um long.
.subckt ls_sampler PIN BUS SMP SMPB RET RETB RELB RAIL VDD VSS
* sampling transmission gate, lvt on both sides (R7)
xms_n PIN SMP BUS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_p PIN SMPB BUS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* return switch to the bus's rail in EV: a TG so that one cell serves both rails
xmr_n BUS RET RAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr_p BUS RETB RAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* idle clamp: BUS at VSS while the decoder sleeps (released one cycle before SMP, R6)
xmi BUS RELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ls_sampler

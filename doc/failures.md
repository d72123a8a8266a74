# Design failures

Each failure met while building lockstrap: what was seen, its cause and its
fix. Figures are from the schematic unless a line says otherwise.

## Sampler: lvt pfet leakage at ff_hot
Seen: an operating-point run at ff, 1.98 V, 125 C gave about 1 uA per um of
width for pfet_01v8_lvt at L = 0.35 um with 1.98 V across it off (25 nA/um at
1 um, 5 nA/um at 2 um). In idle a strap at VDD sits across each off sampler
with its bus held at VSS: a 2 um wide lvt pfet at minimum length would have
drawn about 2 uA a sampler, the whole quiescent limit.
Cause: the lvt pfet's threshold is nearly gone at ff and 125 C.
Fix: the sampler's p side is 2/2 um; at ss, 1.62 V, -40 C the TG (n 4/0.5)
still gives about 5 kOhm at 0.52 VDD, so Ron * Cbus stays near 3 ns.

## Inverter header and output-gate pfets leaking in idle
Seen: 0.31 uA a block in idle at ff_hot, nine blocks about 2.8 uA.
Cause: standard pfet_01v8 at L = 0.15 um leaks about 0.2 uA/um off at ff_hot.
Fix: L = 0.25 um for the header and the D driver's pfet (35 pA/um); the block
then draws 0.14 nA in idle.

## Reset switch p side leaking into the floating gate at ff_hot
Seen: with AZ open, an lvt pfet of the reset TG at L = 0.35 um moved a floating
gate by 4 mV over EV near its trip point (0.9 nA); at L = 0.5 um it leaked
79 nA when FG fell near VSS with OUT high; at L = 2 um the drift was still
13 mV.
Cause: drain-induced barrier lowering leaves the lvt pfet no threshold at ff,
125 C and up to 1.98 V across it.
Fix: the p side of the reset TG is a standard pfet_01v8, first 0.42/0.5 um
(10 pA there), 0.84/0.5 um since the injection note below. Its n side stays
lvt and conducts alone in every state at ss_cold, since FG or OUT is always
low enough (the design review of the plan asks for an lvt switch at ss_cold;
the n side is it).

## Charge injection when AZ opens over its budget
Seen: a block run put the step of a floating gate at AZ opening at -2.2 mV
(tt), -1.3 mV (ss_cold), -2.1 mV (ff_hot) on U075's nine units, about half
that on MAG0; the plan budgets 1 mV (lockstrap architecture, section 6).
Cause: the reset TG's halves no longer match (lvt n, standard p), so the
n side's channel charge and its overlap on AZ are no longer cancelled by the
p side's on AZB; the step is that charge over the FG's capacitance, and the
smallest stages (EA with six units, U125 with nine) stepped most.
Attempts, each one block run of benches/injection.sp (EA and the four stages
of the LSB path, the phases from ls_phase, schematic, 2026-12-24), step on
U075 at tt unless named:
1. A dummy nfet_01v8_lvt 0.42/0.15 um on AZB, drain and source on FG (the
   smallest the kit draws, so a full-size dummy, not a half-size one):
   +3.5 mV; it overcompensates.
2. The switch's n side at 0.42/0.3 um with the same dummy (the dummy then
   holds half the switch's channel): +2.1 mV.
3. A standard nfet dummy 0.42/0.15 um on AZB: +3.3 mV; the overlap alone is
   too large. A standard pfet dummy on AZ: -3.8 mV (wrong sign).
4. Edge order: AZB rising 5 ns after AZ falls: -2.2 mV, no change (the
   standard p side is nearly off at the trip point, so the loop cannot take
   the n side's charge back through it).
5. The p side widened to 0.63 um: -1.8 mV (tt), -1.1 mV (ss_cold), -0.7 mV
   (ff_hot); to 0.84 um: -1.3 mV (tt), -0.9 mV (ss_cold), +0.6 mV (ff_hot).
   Worst then -1.74 mV on EA at tt.
6. Every stage at 15 units or more (ballast to VSS), so that no floating gate
   is small against the switch's charge: -0.79 mV (U075, U125, U175 at tt),
   -0.73 mV on EA, -0.53 mV at ss_cold, +0.42 mV at ff_hot.
Fix: attempts 5 and 6 together: the p side of the reset switch is 0.84/0.5 um
and every stage carries at least 15 units. The ballast costs margin only on
stages that had it to spare (EA 248 to 99 mV ideal, U125 151 to 91 mV); the
lowest ideal margins stay MAG2's and MAG0's 78 mV. Row az_injection is met.
The margin bench reads the trip point before AZ opens, so every margin figure
carries this step.

## Floating gate below VSS - 0.2 V at the skewed and fast cold crossings
Seen: the crossing runs (doc/crossings.md, schematic, margin bench without
mismatch) put the lowest floating gate at -0.258 V at sf (1.62 V, -40 C) and
-0.201 V at ff (1.98 V, -40 C), on U075 with both pins at VDD, in EV; at the
signed-off ss_cold corner it was -0.160 V, less than 50 mV inside the bound.
Cause: a stage's gate falls by f / Ctot of VDD in EV, and U075 falls by 5 of
its 9 units with both pins at VDD (A on its L bus, B on its H bus, CN); a
skewed process moves the trip point it falls from.
Attempts (margin bench at sf_cold without mismatch, schematic):
1. Two ballast units on U075: the lowest gate moved to MAG2 with both pins at
   VDD, -0.234 V: its pins fall by 8 units before U175's decision lifts it.
2. Also two on MAG2: U025 at -0.208 V (7 of 13 units).
3. Also U025 at 15 and U175 at 14 units: SGN with both pins at VDD, -0.162 V
   (7 of 14 units).
Fix: no stage falls or rises by more than 7 units in 15 (0.47 VDD), before
or after its pre-stages decide: SGN 15 units, U025 16, the rest as in
attempt 6 of the injection note. Lowest gate -0.116 V (SGN, both pins at
VDD, EV, sf_cold), highest 0.074 V under VDD (fs_cold), on the schematic;
with the LSB path extracted, -0.106 V and 0.108 V under VDD at the same
crossings (doc/crossings.md, which has every crossing).

## The kit cells' flops miscount in ngspice
Seen: the sequencer as kit cells counted its sequence one to four cycles short
(start to latch 1.60 to 1.85 us for the same START phase), with the default
time-step control at tt and ff, at a maximum step of 2, 1 and 0.5 ns, and with
gear integration too.
Cause: numerical: a 0.1 ns fixed-step run counts right at ff. The internal
nodes of the flops switch in tens of ps; at trtol = 7 the step control lets
the truncation error of a clock edge through. Not isolated further.
Fix: `.option trtol=1` in the kit-cell fixture (benches/fixture.inc), which
reproduces the fixed-step run's edges and idle current.

## CPU: the sequencer as kit cells costs nine tenths of a decode
Seen: one decode at tt took 28 s of transient analysis with the sequencer as
kit cells, of which 22 s was device evaluation; the analog core alone took
2.9 s. The margin row (40 samples of sixteen decodes) would take about
40 minutes on 8 cores, over the 15 minutes that the plan allows it.
Cause: 60 kit cells switching every 25 ns against about 300 analog devices.
Fix: the plan's fallbacks, in its order (lockstrap architecture, section 6):
sixteen decodes in one run, only the floating gates and phases saved, KLU;
then the decode and margin benches run rtl/ls_seq.sv by ngspice's d_cosim
(Icarus) into the same transistor phase drivers, 4.2 s a decode. The timing,
current and quiescent benches keep the kit-cell netlist.

## d_cosim does not survive a reset of the circuit
Seen: in a .control loop of `alterparam; reset; tran`, the first decode was
right and every later one never woke (EN stayed low after START).
Cause: the Icarus simulation inside d_cosim does not restart with the circuit.
Fix: the decode and margin benches run all their decodes back to back in one
transient: the straps change once a code is latched and settle for ten time
constants before the next auto-zero ends; the margin script cuts the run at
each wake.

## An asynchronous reset low from time zero never resets in event-driven simulation
Seen: in Icarus (alone and inside d_cosim) the request flop stayed unknown and
a decode started at reset release without any START edge.
Cause: `always_ff @(posedge start or negedge rst_n)` sees no negedge when
rst_n is low from the start; the transistor flops are held by the level.
Fix: the cosim fixture and the Icarus bench start reset high and take it low
at a few ns.

## Icarus 13 traps met in the sequencer bench
A queue inside an automatic task crashed vvp (a fixed array serves), and
$isunknown returned true on a concatenation of known outputs
(`(^{...}) === 1'bx` serves).

## ngspice traps met
A parameter named LN clashes with the function ln(); a subcircuit of the project's own
with default parameters, loaded with the kit, failed with "Undefined parameter
[swx_nrds]" (the cells use plain numbers).

## LSB path layout: dummy top-plate ties
Seen: the first GDS of the LSB path gave 52 errors of m4.3_a in KLayout's deck
and 260 in Magic's (via3 not enclosed by met4).
Cause: the dummy units' tie via3, centred 0.6 um under the capm, reaches
0.7 um down; their met4 stopped at 0.665 um.
Fix: the dummy met4 reaches 0.77 um under the capm (0.07 um past the via).

## LSB path layout: one substrate tap a device row
Seen: Magic's LU.2 and LU.3 (n-diff to p-tap, p-diff to n-tap under 15 um)
failed once in each stage's device row.
Cause: a row of some 40 um had one p-tap at its n end and one n-tap at its
p end.
Fix: taps at both ends of the n group and of the p group.

## ngspice: a parameter named sgn
Seen: "Expression err: sgn}" and a fatal error in the MAG0 margin bench.
Cause: sgn is an ngspice function; a .param of that name cannot be used.
Fix: the decision sign is the parameter dsign.

## Sequencer: clock gate unpowered under USE_POWER_PINS
Seen: the logic bench of the Verilog view, compiled with USE_POWER_PINS
against the kit's cell models, gave 539 failed checks: gated clock edges in
idle, a decode with no START, VALID high during a run.
Cause: rtl/ls_seq.sv instantiated sky130_fd_sc_hd__dlclkp_1 with no power
pins; with USE_POWER_PINS the kit's model takes VPWR and VGND, which were
left floating, and its latch no longer gates the clock.
Fix: ls_seq has VPWR and VGND ports under USE_POWER_PINS, passed to the clock
gate (VPB and VNB on them); without the define the module and its netlist are
as before.

## Sequencer flow: the slow Liberty view
Seen: on one routed sequencer, timed one view a session (tools/flow.py's
session, 2026-12-24), worst setup slack was 22.281 ns with ss_100C_1v60 and
21.944 ns with ss_n40C_1v60; hold was 0.304 ns with ff_n40C_1v95 and
0.314 ns with ff_100C_1v95.
Cause: at 1.60 V the ss cells are slower cold than hot (temperature
inversion), and the decoder runs down to -40 C.
Fix: the flow's slow view is ss_n40C_1v60, its fast view ff_n40C_1v95.

## Sequencer flow: two corners in one session
Seen: the flow's own final report gave 0.2980 ns worst hold; the same
database and SPEF with the fast view alone gave 0.3043 ns (2026-12-24).
Cause: with both corners loaded, OpenSTA mixes their slews a little (the
launching flop's output slew 0.11 ns against 0.12 ns).
Fix: none in the design. Each figure is the least of both reports, and the
script fails when they part by more than 25 ps.

## Sequencer flow: figure names
Seen: signoff read no figure from the script's lines `flow.setup_slack_ns = ...`.
Cause: a command bench prints bare names; signoff adds the bench's name.
Fix: the script prints setup_slack_ns, hold_slack_ns and route_violations.

## Margin model: 16 mV of inverter noise
Seen: the first run of the model bench (`signoff sim signoff/lockstrap.toml
model --corner tt`, 2026-12-24) gave each stage's inverter 15 to 16 mV rms
of noise at its floating gate, and a sigma of 14.9 mV on MAG0's margin.
Cause: ngspice prints each integrated noise of a .noise run, the total and
each device's, as V rms; the model read them as V2 and took their root. The
two gate devices of EA gave 177 and 86 uV against a total of 201 uV, which
only rms values fit.
Fix: the model squares each device's figure before adding them: 165 to
197 uV rms a stage, sigma 0.64 mV on MAG0 (mismatch 0.60, noise 0.22).

## MSB path: LVS against arrays with estimated loads
Seen: the first LVS of the drawn MSB path (`signoff run signoff/msb_path.toml`,
2026-12-24) refused the schematic: ideal elements.
Cause: the five MSB arrays still carried their estimated cw_* wire loads,
plain capacitors that no layout holds.
Fix: the MSB stages joined the drawn set of tools/arrays.py and the arrays
were written again without estimates; their wiring now comes from the
extraction.

## Path layout: fringe of the plate ties on the wrong line
Seen: after the first plate-to-plate ties of the top plates, a line's share
of its stage's own-line fringe differed from its unit share by up to 3.7
points (tools/fg_wiring.py on the extracted paths); 1 point is a weight error
of a hundredth of a unit a unit.
Cause: a metal4 tie crossing the next unit's bottom-plate strip added fringe
to that unit's line only.
Fix: every active unit carries the same metal4 stubs over its own plate's
margins, and ties run over those; worst share error now 0.96 points (U075,
B_H).

## Path layout: pin units beside VSS-tied dummies
Seen: U025's B_L share of the fringe 1.15 points under its unit share.
Cause: B_L units sat beside interior dummies, whose top plates are tied to
VSS: part of their edge faced VSS instead of a unit of the stage.
Fix: ballast units (to VSS themselves) take the places beside interior
dummies; the error is now 0.43 points.

## MSB path bench: a driver drawn nowhere
Seen: the first msb_margin run reported its row "met on the schematic".
Cause: the bench drove D_U175 from the LSB path's schematic, whose inverter
cells are listed for LVS and have no layout of their own, so signoff could
not call the run extracted.
Fix: the bench carries the LSB side as the capacitance of its units on
D_U175 and a transistor copy of U175's D driver (pfet 1/0.25, nfet
0.5/0.15 um).

## Charge injection past 1 mV with the MSB path extracted
Seen: row az_injection at 1.24 mV (ff_hot) and 1.007 mV (tt) once the MSB
path was extracted, against 1 mV.
Cause: the step when AZ opens grows with the capacitance that couples the
AZ and AZB lines to each floating gate and its switch. The first routing
ran AZ and AZB beside other phase lines and the floating-gate line: the same
loads as capacitors on the schematic took U075 from 0.76 to 1.15 mV at
ff_hot.
Fix: on the phase channels EV lies between AZ and AZB, each with a free
track on both sides: AZ and AZB wiring 25 and 28 fF in the LSB path, 31 and
35 fF in the MSB path; az_injection 0.64 mV at ff_hot, 0.92 mV at tt, both
paths extracted.

## Sampler: residual on the plate buses over budget
Seen: with both paths' extracted bus wiring, the residual between a strap's
source and its buses when AZ opens was 5.55 mV at ss_cold with the pin at
VDD (sampler schematic, 100 kOhm and 2 pF), against 3 mV.
Cause: the kick VDD Cp / (2 pF + Cp) from buses that rest at VSS, decaying
with 100 kOhm (2 pF + Cp) over the fixed 1.30 us of AZ. Drawn, pin A's
buses carry about 0.8 pF (0.45 pF of units at cap high, 0.28 pF of the
paths' extracted wiring, mostly metal2 buses under other lines' metal3
plates, and 0.06 pF of top-level wiring), against the 0.55 pF that the plan
budgeted. Smaller sampler junctions gave 5.51 mV (the sampler holds about
10 fF of the 0.8 pF); the H bus pre-charged to VDD before SMP gave
4.26 mV (a rail takes the kick off one bus at best). Four more cycles of AZ
would have met it and put the latch at 2.05 us, over 2 us.
Fix: each sampler pre-charges its bus in the REL cycle through a follower
of the pin (lvt nfet 4/1 um, gate on the pin) in series with pfets on RELB,
SMP and RET: 2.15 mV (schematic), 2.21 mV (extracted).

## Sampler: residual read on the AZ edge
Seen: the residual of the design review's measurement (4.9 mV at ss_cold on
the release) did not fit a single pole (2.5 mV expected for its buses).
Cause: it was read as AZ crossed mid-rail, when the reset switches' step
reaches the buses through the plates (1.0 to 1.4 mV) and is gone within a
few ns through the samplers.
Fix: the bench reads the residual as AZ starts to fall; the switches' step
keeps its own row (az_injection).

## Phase bench: one lumped load device
Seen: "could not find a valid modelname" in the first skew bench.
Cause: its load devices were one lumped 13.5 um wide device with an m
prefix; the kit's devices are subcircuits, and no model bin holds that
width.
Fix: one x instance a driven gate, as in the decoder.

## Three-pin weights: one weighted sum of the pins
Seen: a stage on 9A + 3B + C, with pin units in the ratio 9 : 3 : 1, has no
threshold that decides every state: at 1.62 V the mid-level band
(0.48..0.52 VDD) moves the sum by 0.04 x (9 + 3 + 1) = 0.52 units of C,
more than C's smallest step from mid to a rail (0.48 units).
Cause: the band scales with each pin's weight; a radix-3 sum of analog
levels adds the bands of every pin.
Fix: the weight table decomposes (model/weights.py, PLAN3): twelve
pre-stages decide small trit sums of the pins with four units a pin, and
five main stages take mostly their full-swing lines. The integer search
gives a worst ideal margin of 59.6 mV (MAG0) at 1.62 V, model.

## Three-pin core: one phase driver for twice the load
Seen: with the two-pin core's single `ls_phase`, the three-pin core's
worst true-to-complement skew at ss_cold was 0.72 ns (EV; 0.41 ns in the
two-pin core), and 1.08 ns with the estimated line wiring doubled to
120 fF, past the phase driver's 1 ns bound (schematic, scratch deck of one
decode with pins A and C at VDD, B at mid).
Cause: seventeen stages, six samplers and five latches on each line, about
twice the two-pin gate load, and 60 fF of estimated wiring against 35 fF.
Fix: two `ls_phase` instances in parallel drive every line (the drawn leaf
unchanged, no m=): 0.35 ns, and 0.53 ns with the wiring doubled (bench
skew3 and its scratch copy at ss_cold).

## Three-pin weights: ABC075's floating gate near its floor
Seen: at ss_cold the lowest floating gate was -0.182 V nominal (ABC075,
all three pins at VDD, in EV), and -0.199 V and -0.196 V in two mismatch
samples of the 64-state margin run, against the -0.2 V bound (schematic,
margin3 and margin3_full at ss_cold).
Cause: the search held each stage's ideal fall inside VSS - 0.2 V and no
more; ABC075 fell 0.562 VDD of the 0.583 allowed, and the parasitics and
mismatch take the rest.
Fix: the search keeps 50 mV inside each bound (FG_SPARE_V in
model/weights.py, as the two-pin table keeps it); ABC075 gained one ballast
unit (Ctot 17, ideal fall 0.529 VDD, ideal margin 80.0 mV), and nothing
else changed. Now -0.130 V nominal at ss_cold (margin3, pin A at VDD).

## Three-pin kit-cell benches: a flop miscounts at a 5 ns step
Seen: in the first 27-code kit-cell sweep (`tran 5n`), code -6 (A at VSS,
B at VDD, C at mid) at ff, 1.98 V, 125 C never raised VALID and drew
290 uA after latch; the other 107 runs were right (schematic, sequencer as
kit cells).
Cause: numerical: counter bit 3 of the kit-cell sequencer rose on a
falling edge of the gated clock, with 0.17 to 0.24 ns steps across that
edge; the count went from 7 to 15 and a second decode started. The same
deck at `tran 1n` counts right (0.866 uA), and so does 5 ns without
`ngbehavior=hsa`.
Fix: the three kit-cell benches of lockstrap3 (timing3, current3,
quiescent3) cap the step at 1 ns, about 20 % more CPU at ss_cold; the
sweep was run again at that step, every code right (doc/codes3.md). The
two-pin kit-cell benches still run at 5 ns and pass at every code; they
are listed in signoff/pending until they are moved to 1 ns.

## Core layout: m3 notches and small pads
Seen: KLayout's and Magic's decks on the first drawn core (signoff run
signoff/core.toml) flagged m3.2 spacing beside two via2 of one net 0.6 um
apart on a vertical track, and m3.6 least area on every substrate tap under
the VSS ring.
Cause: the tracks were 0.30 um wide under 0.40 um via pads, which left a
0.2 um notch between two pads; a tap's via stack had only its 0.4 um pad on
m3 (0.16 um2 against 0.24).
Fix: every m3 track is as wide as its pads (0.40 um, pitch 0.90 um), and each
tap stack carries a 0.6 um square of m3. A later move of the RELB line under
the LSB path put its two vias 0.3 um apart (via2.2); that line now runs
0.9 um below the driver's output.

## Phase drivers: skew past 1 ns on the extracted core's lines
Seen: with the line loads read from the core's first extraction (wiring less
the drivers' own), phase_skew gave 1141.6 ps (CP/CN, rising input) and
1064 ps (SMP/SMPB, falling input) at ss_cold, against 1000 ps; it had been
779.9 ps on the 35 fF estimates (signoff sim signoff/phase.toml phase_skew
--corner ss_cold, runs wl_phase_skew_before and wl_phase_skew).
Cause: the lines that reach the sampler column carry 82 to 86 fF of wiring
(about 270 um under the LSB path and up the left edge), and CP carries both
paths' control plates, 150 fF against CN's 56 fF. One output finger a side
(n 1/0.15, p 2/0.25) slews so slowly into those loads that the true and
complement sides cross VDD/2 far apart, most where their loads differ.
Fix: two output fingers a side in every pair (the first stages unchanged),
590 ps on the schematic drivers with the same loads (the best of three sizes
tried: two fingers with one input finger 590 ps, two with two 561 ps, three
with two 306 ps, each about 10 um wider); the bus lines under the LSB path
moved 0.9 um apart, since SMP and SMPB swing in opposite directions.

## Decoder benches: hierarchical floating-gate names in a flat core
Seen: the core's margin run stopped with "no such vector fg_ea".
Cause: signoff extracts the drawn core flat and names each net after the
schematic net LVS matched it to, with underscores for the hierarchy:
xmsb_fg_ea inside ls_core, where the leaves' own extractions had kept
xmsb.fg_ea.
Fix: benches/margin.sp probes xdut.xcore.xmsb_fg_ea and the like.

## Charge injection past 1 mV at ff_hot with faster reset-switch edges
Seen: with two output fingers in every pair of the phase drivers, the
floating-gate step when AZ opens reached 1.1446 mV at ff_hot on the extracted
core (EA; U075, U125, U175 and MAG0 0.87 to 1.09 mV), against 1 mV; 0.1988 mV
at tt and 0.2468 mV at ss_cold (signoff sim signoff/lockstrap.toml injection,
run mc_injection). With one finger it had been 0.083 mV at ff_hot.
Cause: the faster AZ and AZB edges move the reset switch's charge split
towards its p side (0.84/0.5 um on AZB); the switch was balanced on the
slower edges. This is read from the sign and the corner of the step, not from
a separate experiment.
Fix: the AZ pair keeps one output finger (ls_phase_pair_az); its lines carry
70 fF and it meets the skew limit with it. 0.5475 mV at tt, 0.4277 mV at
ss_cold, 0.1059 mV at ff_hot (runs inj_tt, inj_ss_cold, inj_ff_hot). The
phase drivers' rows now differ in length, so each row has a well of its own;
one well drawn to the last row's edge had left the AZ row's VDD taps outside
it (LVS: VDD shorted to the substrate's VSS).

## Margin model: block run on the paths' schematics
Seen: with ls_core listed with its layout, benches/model_steps.sp, which
instantiates ls_lsb_path, ls_msb_path and ls_phase, receives their schematics
and the nine arrays (run mc_model, netlists/*.schematic.spice).
Cause: the block run drives each plate bus from a source of its own, gives
the MSB path buses of its own and forces D_U175; in the core the samplers can
only put a pin's level or its rail on a bus, and D_U175 is U175's own
decision. Moved onto ls_core, the run would measure something else.
Fix: the run stays on the schematics, and benches/model.py writes into it
each floating gate's wiring from the core's extraction, and the phase lines'
and path outputs' wiring as lumps to VSS. The model's capacitances, its noise
run and its injection run take the extracted core itself.

## Margin model: the decoder read inside edge transients
Seen: model_agreement rose from 0.12 to 3.56 mV at tt once the decoder ran on
the extracted core with faster phase edges (model 80.20 mV, decoder 83.76 mV,
MAG0; run mc_model, before the AZ pair went back to one finger).
Cause: benches/margin.py reads each floating gate at AZ's 0.9 VDD crossing and
at LAT's 0.5 VDD crossing; in the drawn core both instants fall inside the
edges' coupling transients (+1.3 to +1.8 mV at AZ, up to 3 mV at LAT). Read
5 ns before AZ and 3 ns before LAT falls, the same run agrees within 0.37 mV
(a scratch read of the run's fg.data, not committed).
Fix: none; the row is met, and the margin's reading instants are those the
margin rows were signed off with. With the AZ pair back at one finger the
signed-off run gives 2.44 mV (model 80.72 mV, decoder 83.16 mV, MAG0;
`signoff run signoff/lockstrap.toml`, commit 5026b10, extracted core), and
2.42 mV with the margin deck at a 10 ns print step (CI run of commit
4a3b6af).

## Macro: a kit cell that fails Magic's DRC in the routed block
Seen: Magic reported 16 licon.8a errors inside clkdlybuf4s15_1 of the routed
sequencer.
Cause: the flow's GDS carries the platform's own copy of that cell, which
differs from the kit's in poly and licon; the other 36 cells are the same
shapes.
Fix: layout/lockstrap.py points every kit-cell reference at the layout under
$PDK_ROOT.

## Macro: every sequencer port open in LVS
Seen: LVS of the first macro found each of the sequencer's ports open.
Cause: the flow labels its pins on the pin shapes at its die edge; signoff
reads labels from the top cell only and drops pin-purpose layers.
Fix: the macro labels its own ports in its top cell, and each track runs onto
the pin's inner end, over the wire's drawn metal.

## Macro: the routed netlist refused by the converter
Seen: tools/seq2spice.py stopped on the flow's final netlist: an output left
open, ports in another order, and no physical-only cell.
Cause: the clock tree's dummy load clkload0 leaves its output open; the flow
writes ports alphabetically; it writes the netlist with
`-remove_cells [find_physical_only_masters]`, so taps, fill and decaps are
dropped, not kept without pins.
Fix: with `--def` an open output gets a node of its own (an open input still
fails), `--ports-of build/ls_seq.json` keeps the RTL's port order, and the
DEF's physical-only instances that carry devices are added with their power
pins joined by name; this flow places none (266 fill and tap cells, no decap).

## CI: the macro's planted fault built from an emptied flow folder
Seen: the CI run of commit b967f6b failed in signoff/macro.toml alone (exit
1), every other configuration SIGNOFF PASS; the CI output kept only its
tail, so the macro's own lines were not read.
Cause, inferred from the timing and a rerun: the bench flow of
lockstrap.toml, in the other lane, reran the flow into build/flow and
emptied it first, while macro_vss_joint copies the project and rebuilds the
macro from that folder. In the `make test` run of the same commit here the
fault's copy was made at 12:15:08 UTC and build/flow was emptied at
12:15:36. With build/flow moved away, `signoff run signoff/macro.toml --only
faults` fails: "the fault's build failed, which is no catch".
Fix: the bench flow reads the reports of the run that make built
(`tools/flow.py --reports --out "$SIGNOFF_DIR"`), its STA files in its own
folder; no run writes into build/flow during sign-off. tools/signoff_all.sh
prints each failed configuration's failed checks again at the end.

# lockstrap

lockstrap is a configuration-pin decoder for a SKY130 power-management chip.
It reads two three-level strap pins, A and B (each at ground, mid-supply
0.48..0.52 VDD from a divider, or supply; driven through up to 100 kOhm with
2 pF of board and pad capacitance), and latches one of nine output-voltage
settings as a sign bit and three magnitude bits: v = 3A + B in -4..+4, out as
SGN MAG2 MAG1 MAG0 (-4 -> 1100, -1 -> 1001, 0 -> 0000, +4 -> 0100). It covers
1.62 to 1.98 V and -40 to 125 C.

The decisions are made by auto-zeroed multiple-input floating-gate inverters,
the balanced-ternary-to-binary converter of "Ternary to binary converter
design in CMOS using multiple input floating gate MOSFETs" (M.S. thesis,
Louisiana State University, 2009; its chapter 3 and the truth table of its
section 3.1) carried to unbalanced levels and 1.8 V devices: each floating gate is reset to its own inverter's trip point before
every decode, so the trip point's spread over process cancels, and every
decision is ratiometric in VDD. Weights are cap_mim_m3_1 unit capacitors; a
SystemVerilog sequencer runs reset, evaluate, latch and power-down.

A second top level, lockstrap3, reads three such pins, A, B and C, from the
same blocks and the same sequencer: v = 9A + 3B + C in -13..+13, out as SGN
MAG3 MAG2 MAG1 MAG0 (-13 -> 11101, -1 -> 10001, 0 -> 00000, +13 -> 01101).
Its seventeen stages are not drawn; it is signed off on the schematic with
estimated wire loads (signoff/lockstrap3.toml). The two-pin lockstrap is
unchanged by it.

## Block diagram

```
            +-- ls_sampler --> A_L bus --+        pre-input stages            main stages
 PA --------+                            |      +--------------------+      +-------------+
            +-- ls_sampler --> A_H bus --+      | EA    (A >= 0)     |--D-->| MAG1        |--+
                                         +----->| U025  (A+B >= -1)  |--DB->|             |  |
            +-- ls_sampler --> B_L bus --+      +--------------------+      | SGN  MAG2   |--+--> ls_latch x4 --> SGN MAG2 MAG1 MAG0
 PB --------+                            |      | ls_lsb_path:       |      |             |  |
            +-- ls_sampler --> B_H bus --+----->|  U075 U125 U175 ---|--D-->| (MAG0 here) |--+
                                                |  and MAG0          |      +-------------+
                                                +--------------------+
                          ls_msb_path: EA, U025, SGN, MAG2, MAG1 with their arrays
 CLK RST_N START --> ls_seq (rtl/ls_seq.sv, as sky130_fd_sc_hd cells) --> ls_phase (switch drivers) --> every switch gate, VALID

 lockstrap3: PA PB PC --> ls_sampler x6 --> A_L A_H B_L B_H C_L C_H --> 12 pre-stages (trit sums of one to three pins) --D/DB--> SGN MAG3 MAG2 MAG1 MAG0 --> ls_latch x5; ls_seq --> ls_phase x2 in parallel
```

Each stage is ls_fginv_pre or ls_fginv_main with its array ls_arr_STAGE
(ip/arrays/, generated from the weight table in model/weights.py by
tools/arrays.py). The nine stages sit in two drawn paths, ls_msb_path and
ls_lsb_path. Every analog leaf is drawn, the core is drawn whole from them
(layout/ls_core.py) and simulated from its extraction, and the macro
lockstrap places the core beside the sequencer's routed block
(layout/lockstrap.py). doc/design_review.rst holds the review of the plan and
the fixes that came of it.

| block | file | what it is |
|---|---|---|
| ls_sampler | ip/ls_sampler.spice | lvt transmission gate pin to plate bus, pre-charge that follows the pin, return switch to the bus's rail, idle clamp; drawn by layout/ls_leaf.py |
| ls_fginv_core | ip/ls_fginv_core.spice | lvt long-channel inverter, reset TG, power gating, idle clamp: shared by every stage |
| ls_fginv_pre, ls_fginv_main | ip/ls_fginv_pre.spice, ip/ls_fginv_main.spice | the core with its gated outputs (D, DB or Q, QB) |
| ls_arr_STAGE | ip/arrays/*.spice | one cap_mim_m3_1 2x2 um a unit, generated |
| ls_latch | ip/ls_latch.spice | static latch, loaded only while LAT, holds the code through power-down; drawn by layout/ls_leaf.py |
| ls_phase | ip/ls_phase.spice | matched true/complement drivers of every phase line; drawn by layout/ls_phase.py |
| ls_lsb_path | ip/ls_lsb_path.spice | MAG0 with U075, U125, U175: the finest decision (78 mV ideal); drawn by layout/ls_path.py |
| ls_msb_path | ip/ls_msb_path.spice | EA, U025, SGN, MAG2, MAG1; drawn by layout/ls_path.py |
| ls_core | ip/ls_core.spice | the analog decoder: four samplers, both paths, the phase drivers, four latches; drawn by layout/ls_core.py, which places the drawn leaves and adds the top-level tracks and the supply ring |
| lockstrap | ip/lockstrap.spice, ip/lockstrap_macro.spice | the IP: the core and the sequencer (its synthesised kit-cell netlist for the whole decoder's benches; the flow's routed netlist for the macro's LVS); the macro drawn by layout/lockstrap.py, with the sequencer's routed block from tools/flow.py |
| ls_core3, lockstrap3 | ip/ls_core3.spice, ip/lockstrap3.spice | the three-pin decoder: six samplers, seventeen stages with their arrays ls3_arr_STAGE (ip/arrays/, generated from TABLE3), five latches, two phase drivers in parallel; not drawn |
| ls_seq | rtl/ls_seq.sv | sequencer: one decode per rising edge of START, VALID, clock gated in idle |
| lockstrap (view) | verilog/lockstrap.v | behavioural Verilog of the whole IP for integration: pins as `real` fractions of VDD, decided by the weight table's sums (verilog/ls_weights.vh, generated by tools/weights_vh.py), around the real rtl/ls_seq.sv |
| lockstrap3 (view) | verilog/lockstrap3.v | the three-pin view, built the same way from verilog/ls_weights3.vh |
| margin model | model/margin.py, benches/model.py, benches/model3.py | numpy model of every floating-gate margin from the simulated netlist's capacitances and block runs at the same corner, for both tables |

Ports of lockstrap: VDD VSS PA PB CLK (20 MHz) RST_N START SGN MAG2 MAG1 MAG0
VALID. A rising edge of START starts one decode; edges during a decode are
ignored, and START may stay high. VALID falls when a START edge is accepted
and rises once the new code is latched and the decoder is powered down; the
code holds until the next decode latches. Ports of lockstrap3: VDD VSS PA PB
PC CLK RST_N START SGN MAG3 MAG2 MAG1 MAG0 VALID, with the same timing.
RST_N must be low while VDD comes up (datasheet, section 1).

## Results

The table gives two figure columns, each naming its run. Each figure is the
worst over the corners run, with its corner: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, res and cap high), ff_hot (ff, 1.98 V, 125 C, res and cap low).

- schematic, frozen: every block's schematic with the estimated wire loads
  of that day (`signoff sim signoff/lockstrap.toml decode margin timing
  current quiescent stability startup injection --schematic`, 2026-12-24
  16:40 UTC, commit c306e32). The estimates have since left the arrays and
  the core, so this column is not run again: rerun now, it would simulate
  the decoder with no wiring between the blocks at all.
- core extracted: the core drawn whole and extracted by Magic, every net of
  the decoder from the extraction, in the clean-clone CI run of commit
  4a3b6af (2026-12-25 21:41 to 22:52 UTC for this configuration, SIGNOFF
  PASS), the decode and margin decks at a 10 ns print step. The runs before
  it at a 1 ns step (`signoff run signoff/lockstrap.toml -j 6` on commit
  5026b10, 11:24 to 11:50 UTC, and the clean-clone CI run of commit
  d985518, 12:55 to 14:01 UTC, both SIGNOFF PASS) gave every figure of the
  column to the digits shown but model_agreement, 2.44 mV (decoder 83.16
  mV).

The datasheet, section 3, keeps the runs between these two: the LSB path
extracted, and every leaf extracted with the wiring between them estimated.
The decode and margin benches run the RTL sequencer by d_cosim; latch_time,
avg_current and quiescent run the synthesised netlist as kit-cell
schematics without wiring; the macro's routed sequencer, with its clock
tree and buffers, draws more during a decode, and that current is not
measured. signoff prints "met on the schematic" for the rows that name no
cell; in the core-extracted run every deck of the whole decoder received
the extracted core (each run's cells.spice says "ls_core, extracted by
Magic"), and the stage benches (az_stability, az_startup) one stage with
its array from their schematics. signoff's table names row model_agreement
"whole decoder with its LSB path extracted", the wording of the locked
limits from before the core was drawn; in this run the model and the
decoder both took the extracted core.

| row | limit | schematic, frozen | core extracted | status |
|---|---|---|---|---|
| decode_typ: codes right of nine, mid 0.50 VDD | >= 9 | 9 (tt) | 9 (tt) | met |
| decode: codes right of nine, -40/27/125 C, mid 0.48 and 0.52 VDD | >= 9 | 9 in all 18 runs | 9 in all 18 runs | met |
| margin: worst FG margin, mean - 3 sigma of 40 samples | >= 30 mV | 73.6 mV (ss_cold, MAG2) | 74.8 mV (ss_cold, MAG0) | met |
| margin_stretch (gates nothing) | >= 60 mV | 73.6 mV | 74.8 mV | met |
| latch_time, latch_time_codes (own): START to a correct latched code | <= 2 us | 1.850 us (ss_cold, -40 C) | 1.850 us (ss_cold, -40 C) | met |
| avg_current, avg_current_codes (own): START to latch | <= 400 uA | 72.3 uA (tt) | 74.0 uA (tt) | met |
| quiescent, quiescent_codes (own): after latch, CLK running | <= 2 uA | 0.860 uA (ff_hot) | 0.894 uA (ff_hot) | met |
| az_stability: AZ loop phase margin, worst stage | >= 45 deg | 90.0 deg (ss_cold) | 90.1 deg (ss_cold) | met |
| az_startup: AZ from either rail to 1 mV | <= 300 ns | 41.0 ns (ss_cold) | 44.0 ns (ss_cold, MAG2) | met |
| model_agreement: numpy model against the decoder, worst margin at tt | <= 10 mV | - | 2.42 mV (model 80.72, decoder 83.15 mV, MAG0) | met |
| logic_bench: failed checks of the Verilog view's bench, Icarus | 0 | - | 0 (RTL, RTL with power pins, Yosys netlist) | met |
| logic_reset: outputs unknown after reset | 0 | - | 0 (RTL and Yosys netlist) | met |
| flow_setup, flow_hold: routed sequencer, stock OpenROAD flow, 5 % derate | >= 0 ns | - | setup 21.91 ns (ss_n40C_1v60), hold 0.298 ns (ff_n40C_1v95) | met |
| flow_drc: detailed-route and antenna violations | 0 | - | 0 | met |
| fg_low (own): lowest FG over EV and power-down | >= -0.2 V | -0.005 V (ss_cold) | -0.005 V (ss_cold) | met |
| fg_high (own): highest FG less VDD | <= 0.2 V | -0.165 V (ss_cold) | -0.191 V (ss_cold) | met |
| valid_clear (own): VALID low after each later START | >= 8 | 8 in all 18 runs | 8 in all 18 runs | met |
| cells_decode_* (own): codes right, sequencer as kit cells | 3 a run | 9 of 9 at tt and at ff_hot | 9 of 9 at tt and at ff_hot | met |
| az_injection (own): FG step when AZ opens | <= 1 mV | 0.79 mV (tt) | 0.55 mV (tt) | met |

Three rows moved by more than 2 mV or 5 % from the run with every leaf
extracted and the wiring between them estimated (datasheet, section 3). The
margin rose 2.7 mV (72.1 to 74.8 mV, MAG0): the plate buses' top-level wiring
came out at 8 to 13 fF against 30 fF estimated, so less of each step is
lost (read from the extraction; no run separates it from the other
changes). model_agreement rose from 0.12 to 2.44 mV (2.42 mV at the 10 ns
print step): the margin bench reads each
floating gate at AZ's and LAT's crossings, which in the drawn core fall
inside the edges' coupling transients (doc/failures.md); the model agrees
within 0.37 mV with the gates read a few ns before those edges.
az_injection fell from 0.75 to 0.55 mV: its bench now runs the whole
extracted core, the plate buses held at the pins by the samplers, instead of
the leaves with 35 fF estimated lines. The kit-cell benches run three codes
a run, pin A at one level; the locked rows run one level, and the rows marked
own run the other two under the same limit.

Each drawn block is judged alone by its own configuration, on its extracted
layout, with zero DRC errors in KLayout's and Magic's decks, an LVS match
and its LEF checked; each passed before it took its layout in ip/cells.toml
(the core, with no leaf inside it listed with a layout of its own) or, for
the macro, before its views were named first below. The five leaf benches
take their line and bus loads from the core's extraction (`make
wire-loads`). The table below gives the runs of 2026-12-25 (`signoff run
signoff/NAME.toml`, 11:25 to 11:57 UTC, all SIGNOFF PASS, on the core and
drivers of commit 5026b10).

| block | configuration | drawn by | area | row | worst, extracted | limit |
|---|---|---|---|---|---|---|
| lockstrap (macro) | macro.toml | layout/lockstrap.py | 48372 um2 (408.2 x 118.5 um) | macro_decode: codes right, routed sequencer's kit cells; macro_idle: supply current after the latch | 3 of 3 at tt and at ff_hot; 1.015 uA (ff_hot) | >= 3; <= 2 uA |
| ls_core | core.toml | layout/ls_core.py | 37824 um2 (328.9 x 115.0 um) | core_margin: worst nominal FG margin, sixteen pin states, no mismatch | 75.43 mV (ss_cold, MAG0) | >= 30 mV |
| ls_lsb_path | lsb_path.toml | layout/ls_path.py ls_lsb_path | 8565.1 um2 | mag0_margin: MAG0 on its three hardest pin states | 73.27 mV (ss_cold) | >= 30 mV |
| ls_msb_path | msb_path.toml | layout/ls_path.py ls_msb_path | 10487 um2 | msb_margin: EA, U025, SGN, MAG2, MAG1 on their hardest pin states | 73.93 mV (ss_cold, MAG2) | >= 30 mV |
| ls_sampler | sampler.toml | layout/ls_leaf.py ls_sampler | 407.05 um2 | residual: source less bus at AZ opening, pin at VDD, 0.48 and 0.52 VDD | 1.959 mV (ss_cold, pin at VDD) | <= 3 mV |
| ls_latch | latch.toml | layout/ls_leaf.py ls_latch | 362.6 um2 | hold: bits written in LAT and held through power-down | 4 of 4 (every corner) | >= 4 |
| ls_phase | phase.toml | layout/ls_phase.py | 2334.0 um2 | phase_skew: true against complement at VDD/2 | 412 ps (ss_cold, AZ/AZB) | <= 1000 ps |

Over the whole range, each of tt, ss, ff, sf and fs at 1.62 and 1.98 V and
at -40 and 125 C, and four corners of passives against transistors, the
short benches pass in `make crossings` on the extracted core (signoff run of
crossings/crossings.toml, 2026-12-25 11:51 to 12:04 UTC, commit cdbeab0,
SIGNOFF PASS, no mismatch): nine codes right in all 48 decode runs, worst
nominal margin 73.40 mV (MAG0, ss, 1.62 V, -40 C, res and cap low; 73.46 mV
at ff, 1.62 V, -40 C among the range corners), floating gates more than
50 mV inside their bounds (doc/crossings.md). The full run was made because
the two worst corners, run first alone on the extracted core (`signoff sim
crossings/crossings.toml decode margin stability startup --corner
ss_cold_rc_low` and `--corner ff_1v62_cold`), had moved by 2.4 mV from the
run with every leaf extracted and the wiring between them estimated (70.96
and 71.03 mV).

The floating-gate wiring of both paths, split into the fringe to each
stage's own lines and the rest that attenuates its steps, is in the
datasheet, section 6.8: the rest is at most 7.50 fF on any gate (MAG2),
against 12 fF on MAG0 before the paths' routing was changed.

Four planted faults are in place, each a patch that signoff applies to a
copy: tests/faults/mag1_ea_polarity.patch puts MAG1's array on EA's
complement line and is caught by decode_typ;
tests/faults/reset_switch_wide.patch netlists the reset switch four times
wider, which moves the model's injection figures, and is caught by
az_injection; both rebuild the paths' layouts in the copy (`make gds`),
which the layout script draws from the patched netlists.
tests/faults/valid_not_cleared.patch leaves VALID set after an accepted
START and is caught by logic_bench; tests/faults/lsb_via2_slip.patch lands
the via of each array's centre unit on the neighbouring bus and is caught by
LVS in lsb_path.toml. Two layout faults guard the core and the macro, each
caught by LVS so that no row is rerun: tests/faults/core_cn_via_dropped.patch
draws the CN line onto the LSB path's CN track without its via (core.toml),
and tests/faults/macro_vss_joint.patch leaves out the routed sequencer's VSS
straps, whose marked substrate then comes out as a net of its own
(macro.toml). signoff/pending holds no open item of lockstrap.toml, core.toml
or macro.toml; it lists two of the project's own: the three-pin stretch goal
and the two-pin kit-cell benches' 5 ns print step.

### Three-pin mode

lockstrap3 is judged on the schematic, every block with its estimated wire
loads, by `signoff run signoff/lockstrap3.toml` in the clean-clone CI run
of commit 4a3b6af (2026-12-25 22:04 to 23:22 UTC for this configuration,
SIGNOFF PASS), the decode3 and margin decks at a 10 ns print step; the CI
run of commit d985518 at 5 ns gave the same figures to the digits shown.
Its rows
are its own, at the specification's limits and the same three corners; the
datasheet, section 7, gives the design, the code table and every figure.

| row | limit | schematic (CI run of 4a3b6af) | status |
|---|---|---|---|
| decode3_typ: settings right of nine, pin C at each level, mid 0.50 VDD | >= 9 | 9 in all 3 runs (tt) | met |
| decode3: the same, -40/27/125 C, mid 0.48 and 0.52 VDD | >= 9 | 9 in all 54 runs | met |
| margin3: worst FG margin, mean - 3 sigma of 40 samples, eleven hardest states | >= 30 mV | 55.80 mV (ss_cold, MAG0) | met |
| margin3_stretch (gates nothing) | >= 60 mV | 55.80 mV | missed, in signoff/pending |
| margin3_nominal (own): 64 states, no mismatch, every corner | >= 30 mV | 56.87 mV (ss_cold, MAG0) | met |
| fg3_low, fg3_high (own): FG range, 64 states | >= -0.2 V, <= 0.2 V | -0.132 V, +0.018 V (ss_cold) | met |
| settle3 (own): plate bus residual when AZ opens, every pin at VDD | <= 3 mV | 1.19 mV (ss_cold) | met |
| phase3_skew (own): phase-line skew in the whole core | <= 1000 ps | 148 ps (ss_cold) | met |
| latch3_time: START to a correct latched code (kit cells) | <= 2 us | 1.8496 us (ss_cold, -40 C) | met |
| avg3_current: START to latch (kit cells) | <= 400 uA | 132.13 uA (tt) | met |
| quiescent3: after latch, CLK running (kit cells) | <= 2 uA | 0.894 uA (ff_hot) | met |
| model3_agreement: model against decoder, worst margin at tt | <= 10 mV | 0.151 mV (MAG0) | met |
| logic3_bench: failed checks of the three-pin view's bench | 0 | 0 | met |

The phase drivers' two output fingers (datasheet, section 6.5) came in
after the previous CI run (commit c175013): phase3_skew fell from 353 to
148 ps, margin3 rose from 55.17 to 55.80 mV and quiescent3 fell from 0.909
to 0.894 uA; the others moved by at most 1.7 mV (fg3_low), 0.1 ns and
0.14 uA. The 40 mismatch samples
run the eleven hardest of the 64 pin states; the whole 64-state run with 40
samples (`make margin3-full`, 2026-12-25 07:05 to 08:00 UTC, commit
6dd6101, SIGNOFF PASS, schematic) gave 55.17 mV, as the eleven-state row
did on the same commit's phase drivers; it has not been run since. The kit-cell rows run the worst code of the 27-code sweep at
their corner (`make codes3`, doc/codes3.md: every code right at every
corner). Two planted faults, tests/faults/mag0_ab175_polarity.patch (caught
by decode3_typ) and tests/faults/view3_mag1_bc_swap.patch (caught by
logic3_bench), are in place. The stretch goal is out of reach of this
table: MAG0's ideal margin is 59.6 mV at 1.62 V before any parasitic.

## Integration

verilog/lockstrap.v is the view to simulate lockstrap in a digital
testbench: compile it with `-I verilog` (for ls_weights.vh) and
rtl/ls_seq.sv. With USE_POWER_PINS it has VDD and VSS ports and passes them
to the sequencer's kit clock gate; the Yosys netlist of ls_seq has no power
pins, so that define goes with the RTL sequencer only. A pin level outside
ground, 0.48..0.52 VDD and supply gives an unknown code, and the code is
unknown until the first decode latches (the latches have no reset).

`make views` writes, under build/views/ (never committed), the views for
placing the IP, the macro's first: lockstrap.gds (the core and the routed
sequencer, from layout/lockstrap.py), lockstrap.lef (an abstract from
Magic's `lef write -hide`, judged by signoff's lef check in
signoff/macro.toml) and lockstrap.spice (the flat extracted netlist that
`signoff extract signoff/macro.toml lockstrap` writes, capacitance only).
The same three views follow for the core alone, ls_core (signoff/core.toml),
and for every drawn leaf: ls_lsb_path, ls_msb_path, ls_sampler, ls_latch and
ls_phase, each from its own configuration. The macro is 408.2 x 118.5 um;
its pins are the ports of lockstrap, labelled on metal in its top cell (PA
and PB at the left edge, the rest at the right edge; datasheet, section
6.13).

## Two commands

On a fresh machine of this kind (Debian with the SKY130 kit under $PDK_ROOT,
ngspice, Yosys, Icarus and signoff on PATH):

    make decode     # the main job: the nine codes decoded at typical, printed as a table
    make test       # unit tests, then signoff run on each configuration in signoff/
    make views      # GDS, LEF and extracted netlist of the macro, the core and every leaf, in build/views/
    make crossings  # the short benches over the whole range, outside CI: doc/crossings.md
    make codes3     # every three-pin code on the kit-cell benches, outside CI: doc/codes3.md
    make margin3-full  # three-pin margin over all 64 states, 40 samples, outside CI

`.ci/run` installs what the project uses and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines
(`signoff help`). It runs the project's benches at the corners of the locked
limits (tt; ss_cold: ss, 1.62 V, -40 C, res and cap high; ff_hot: ff, 1.98 V,
125 C, res and cap low), with 40 fixed-seed mismatch samples for the margin,
and judges every row. Its last line is the verdict: only SIGNOFF PASS is
signed off. The configurations in signoff/ are lockstrap.toml (the whole
decoder on the core's extracted layout), lockstrap3.toml (the three-pin
decoder on the schematic, with limits of its own at the specification's
figures and the same three corners), macro.toml (the macro lockstrap, core
and routed sequencer, extracted whole), core.toml (the drawn core alone) and
one for each drawn leaf alone: lsb_path.toml, msb_path.toml, sampler.toml,
latch.toml, phase.toml. crossings/crossings.toml, outside CI, holds the whole range's
corners, and sweeps/margin3_full.toml, outside CI, the three-pin margin over
all 64 states.
SIGNOFF OPEN means that all that failed stands in signoff/pending, the list
of open items, which CI prints.

## Benches and CPU

Plain ngspice decks in benches/; figures print as BENCH.NAME. The decode and
margin benches run all their decodes back to back in one transient. With the
sequencer as kit cells a decode cost 28 s at tt and one at ss_cold costs
84.8 s (`make cpu`, transient analysis only). The margin row alone (40
samples of sixteen decodes) would then take about 40 minutes on 8 cores,
more than the 15 minutes that the plan allows it, so the plan's fallbacks
stand, in its order (lockstrap architecture, section 6): sixteen decodes a
run, only the floating gates and phases saved, KLU for transients; then the
decode and margin benches run rtl/ls_seq.sv by ngspice's d_cosim (Icarus) into
the same transistor phase drivers, 5.0 s a decode at ss_cold. The timing,
current and quiescent benches keep the sequencer as kit cells, so their
supply currents include it.

With the core drawn, each configuration that lists it extracts it once, in
3 to 4 s. A nine-decode d_cosim run of the extracted core at ss_cold takes
about 54 s wall (`signoff sim signoff/lockstrap.toml decode --corner
ss_cold -j 1`, seven runs in 376 s, 2026-12-25, on the machine of that
session, at the 1 ns print step of the time), and one kit-cell decode of
the extracted macro at tt 126 core-seconds (the quiescent deck's 3.0 us run
for one code). From those: core.toml runs one sixteen-state margin run at
ss_cold, about 150 core-seconds with its checks and the fault (112 s wall);
macro.toml runs two three-code kit-cell runs, budget 1200 core-seconds (995
measured with -j 2, 535 s wall, 2026-12-25 11:25 to 11:34 UTC). Both planted
layout faults are caught by LVS, so neither reruns a row.

The three-pin mode costs more a decode: `make cpu` gives 73.0 s at ss_cold
with the sequencer as kit cells and 5.5 s by d_cosim (one 2.3 us decode,
transient analysis only, 2026-12-25). Its configuration's budget, set from that
timing and one run of each bench, in core-seconds: decode3 3000 (57 runs of
nine decodes, at the 5 ns print step of the time), margin3 1100 (twelve
sixteen-state runs), margin3_hard 2200 (40 samples of eleven states), the kit-cell rows
500 (four runs of one code), model3 600, the rest and the faults 300: about
7700, or 16 minutes on 8 cores. The 27-code kit-cell sweep (108 runs, about
2.5 core-hours) and the 64-state mismatch run (40 runs of 64 decodes, about
4.6 core-hours) are make targets outside CI.

The CI machine stops a run after two hours. The clean-clone CI run of
commit d985518 (2026-12-25 from 12:39 UTC, 8 cores, every configuration
SIGNOFF PASS) took 9414 s (2 h 37 min), the small configurations side by
side and then the two whole decoders one after the other; the run of
commit e6c6a2f on the CI machine was stopped inside lockstrap3.toml.
Summed over their runs, each from its start to its end with eight at
once, the two decoders took about 55500 s: in lockstrap.toml the margin
row's 43 runs 17660 s, decode 4031 s (19 runs) and the kit-cell benches
5078 s (12 runs); in lockstrap3.toml decode3 13280 s (57 runs), margin3_hard
9890 s (40 runs) and margin3 4457 s (12 runs); the model3 bench ran its
four decoder runs one after another for 17 minutes at the end, beside only
the faults' runs.

Every row keeps its runs, its corners and its 40 samples, since no gate is
eased. What changed, in commits 54b967c and 4a3b6af:

| change | what it saves |
|---|---|
| the decode and margin decks of both decoders print at 10 ns (two-pin 1 ns, three-pin 5 ns before) | steps where nothing switches: about two fifths of the two-pin margin deck's CPU (below); 6 % of a decode3 run's steps |
| lockstrap3.toml lists its longest runs first: the model bench, the kit-cell benches, margin3, margin3_hard, then decode3 | no long run left to end alone |
| model3 runs its four decoder runs side by side | its 17 minutes at the end of the CI run of d985518, with few runs beside it |
| two lanes (`make signoff`, tools/signoff_all.sh): lockstrap.toml from the start; beside it the seven small configurations side by side on two cores each, then lockstrap3.toml | no core idle while one configuration ends |
| patience = 2 in lockstrap.toml, lockstrap3.toml and macro.toml | nothing: each run's time-out is doubled, since the runs share the cores with the other lane |

signoff takes a configuration's runs in the order of its rows, the
included locked rows first; so lockstrap.toml runs decode, then margin,
then its twelve kit-cell runs and the model bench, and the order of its
benches in the file changes nothing. The first two-lane run (commit
54b967c, 2026-12-25 from 20:21 UTC) had lockstrap3.toml in the first
lane; it was stopped after 76 minutes, when its end could be foreseen:
lockstrap.toml's kit-cell runs, about 1400 s each with sixteen runs at
once, would have come last. Till then every configuration that had ended
passed (the seven small ones), and a macro run took 26 minutes against its
time-out of 30, hence patience in macro.toml.

The lanes share the build folder, and no run of one writes what the other
reads: the bench flow of lockstrap.toml reads the reports of the flow run
that make built in build/flow (`tools/flow.py --reports`), with its STA
files in its own run folder (doc/failures.md says why). At its end
tools/signoff_all.sh prints again the failed checks of each configuration
that did not pass, since CI may keep only its output's tail.

The print step, measured on one ss_cold mismatch sample of the two-pin
margin deck on the extracted core, with signoff's start-up file: 155 s alone
at 1 ns; with three runs at once 153 s at 5 ns and 132 s at 10 ns. The
worst margin read 75.113, 75.111 and 75.111 mV, every
stage within 0.07 mV of 1 ns. The three-pin decks at 10 ns against the
5 ns runs of the CI run of d985518 (one run each, rerun): decode3 the same
nine codes with 6 % fewer steps, margin3 within 0.008 mV, margin3_hard
within 0.001 mV. decode at 10 ns read 9 of 9 codes and 8 VALID edges in all
seven ss_cold runs (`signoff sim signoff/lockstrap.toml decode --corner
ss_cold`). The two-pin runs are on the extracted core (folders of the
rerun of lockstrap.toml on commit 82aef13), the three-pin runs on the
schematic (folders of the CI run of d985518), all 2026-12-25 between 19:40
and 20:20 UTC, the decks changed by hand in their print step only.

The clean-clone CI run of commit 4a3b6af (`.ci/run`, empty HOME,
../shared beside it, 8 cores, nothing else running; 2026-12-25 21:38 to
23:24 UTC) took 6219 s (1 h 44 min), every configuration SIGNOFF PASS, with
the figures of the tables above. Its stages:

| stage | wall |
|---|---|
| install, build and unit tests (350) | 3 min |
| lane 1: lockstrap.toml | 21:41 to 22:52 UTC, 70 min (benches 4078 s, faults 143 s) |
| lane 2: core, latch, lsb_path, macro, msb_path, phase, sampler, side by side on two cores each | 21:41 to 22:04 UTC, 22 min (macro.toml the last) |
| lane 2: lockstrap3.toml | 22:04 to 23:22 UTC, 78 min (benches 4553 s, faults 145 s) |

Until 22:52 sixteen to twenty runs shared the eight cores, so each took
about twice as long as with eight at once. Summed over their runs, each
from its start to its end: decode 3982 s (19 runs), margin 16712 s (43
runs), the two-pin kit-cell benches 8885 s (12 runs), margin3 9343 s (12
runs), margin3_hard 13747 s (40 runs), and decode3, mostly after
lockstrap.toml had ended, 10230 s (57 runs, 179 s a run). The model3 bench
took 16 minutes (22:04 to 22:20 UTC), at the start of its configuration.

A reading of the previous paragraph here was wrong: every d_cosim run kept
two threads busy, ngspice's and Icarus's. That came from ngspice run by hand
without signoff's start-up file, where ngspice starts two OpenMP threads
for the device models; signoff's file sets one, and then Icarus's thread
takes 0.15 s of CPU in the first 30 s of a margin run. Runs are slower with
eight at once because the eight cores of this machine share more than they
show: one 1 ns margin run took 155 s alone and 345 to 393 s with seven
others (four of them at 5 ns), and a pure-Python loop 6.3 s alone and 7.8
to 10.2 s with eight at once. Fewer runs at once did not help either: with four d_cosim runs at once
(commit 74a6b2f, 2026-12-25 15:41 to 15:52 UTC) a decode run took 164 to
190 s and a decode3 run 162 to 196 s, fewer runs an hour than eight at once.
Tried and left out: the sequencer by Verilator (ngspice's vlnggen) with its
clock from an XSPICE oscillator in place of the board's clock pulse, so that
the transient no longer stops at each clock edge: 19255 steps against 34003
in the 5 ns margin deck, but 90 to 94 s alone against 97 to 99 s with the
board's clock (that run without signoff's start-up file), and Icarus's shim
reports time reversal at rejected steps; and Gear integration, 173 s
against 153 s at 5 ns with three runs at once.
The wall time varies from machine to machine; on a machine with 2 cores,
expect about four times as long.

## Documents

- doc/design_review.rst: the review of the plan, a row for each finding.
- doc/failures.md: design failures met, with cause and fix.
- doc/wire_loads.md: the estimated wire loads of the past and of the three-pin core, and the leaf benches' line loads from the core's extraction.
- doc/crossings.md: signoff's table of the short benches over the whole range (`make crossings`, generated by tools/crossings_doc.sh).
- doc/codes3.md: every three-pin code on the kit-cell benches (`make codes3`, generated by tools/codes3_sweep.py).
- doc/margins3.png: the three-pin margin of every stage over the 64 pin states (`make plots`, tools/plots3.py).
- doc/lockstrap.png, doc/ls_core.png: the macro and the core (`make png`).
- doc/ls_lsb_path.png, doc/ls_msb_path.png, doc/ls_sampler.png, doc/ls_latch.png, doc/ls_phase.png: the drawn leaves (`make png`).
- doc/margins.png, doc/decode_fg.png, doc/supply.png, doc/mismatch.png: the datasheet's curves (`make plots`, from the last sign-off run).
- doc/gmid_ss_cold.csv, doc/gmid_ss_cold.png: gm/ID of the lvt devices at ss_cold (tools/gmid/).

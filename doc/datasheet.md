# lockstrap datasheet

Configuration-pin decoder, SKY130, 1.62 to 1.98 V, -40 to 125 C. Two
three-level strap pins in, a latched sign-magnitude code of v = 3A + B out.
Section 7 gives the three-pin mode, lockstrap3 (v = 9A + 3B + C), built from
the same blocks and judged on the schematic.
Every figure below says where it comes from: "schematic" figures include
estimated wire loads and the junction areas of every device; "extracted" or
"all drawn" figures simulate every drawn analog leaf (both floating-gate
paths, samplers, latches, phase drivers) as Magic extracts it (capacitance
only), with estimated loads only on the wiring between the blocks; "LSB
path extracted" figures, from the earlier release, simulate the LSB path so
and the schematic elsewhere.

## 1 Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62..1.98 V |
| PA, PB | analog in | strap: ground, mid-supply (0.48..0.52 VDD, a divider on the same supply) or supply; up to 100 kOhm source and 2 pF; PA is the weight-3 trit |
| CLK | in | 20 MHz bench clock; in idle it reaches only one kit clock gate |
| RST_N | in | asynchronous reset, active low: sequencer idle, VALID low. Hold it low while VDD comes up. With RST_N high from power-up, VALID was seen high before any decode and the first START ended with no decode. |
| START | in | a rising edge starts one decode; edges during a decode are ignored; may be held high |
| SGN MAG2 MAG1 MAG0 | out | code, sign-magnitude of v: -4 1100, -3 1011, -2 1010, -1 1001, 0 0000, +1 0001, +2 0010, +3 0011, +4 0100; held through power-down until the next decode latches |
| VALID | out | falls when a START edge is accepted; rises once the code is latched and the decoder is powered down |

## 2 Operation

A decode runs on the gated clock, from the wake edge (at most one clock
period after the START edge that is accepted). The phases below follow one
another in that order; the sequencer's edge table is in section 6.9.

| phase | cycles | what the decoder does |
|---|---|---|
| EN | 1, then to the end | inverters powered; the idle clamp on each inverter's output released |
| REL | 1, then to power-down | plate buses released from VSS |
| SMP with AZ | 26 | pin-side plates on the pins; each floating gate held at its own inverter's trip point |
| AZ off, then SMP off | 1 each | floating gates float; plates still on the pins |
| EV | 4 | buses to their rails, control plates step, pre-stages decide, main stages follow |
| LAT (EV still on) | 2 | the four main outputs written into the latches |
| AZ on, EV off, REL off, EN off | 1 each | floating gates back to trip, buses to VSS, inverters off |
| VALID | until the next accepted START | code held through power-down |

Start to latch is 37 clock periods at the most, 1.85 us at 20 MHz. A START
edge during a decode is ignored, and START held high gives one decode.

## 3 Specification table

Each analog row below has been run four times. "schematic": every block's
schematic with the estimated wire loads that the arrays then carried
(`signoff sim signoff/lockstrap.toml ... --schematic`, 2026-12-24 16:40
UTC, commit c306e32); the arrays carry none any more, so this column is not
run again. "LSB path extracted": the release of that day (`signoff run
signoff/lockstrap.toml --release`, 2026-12-24 17:37 UTC, SIGNOFF PASS), the
other blocks from their schematics with estimated wire loads. "all drawn":
every analog leaf from its extracted layout, only the wiring between the
blocks estimated (`signoff run signoff/lockstrap.toml` in the clean-clone CI
run of commit b813907, 2026-12-25 01:35 to 02:02 UTC, SIGNOFF PASS; the
same figures as a run on commit 5b64f72 at 00:33 UTC but for az_stability
and az_startup, whose stage benches have since carried the paths' extracted
floating-gate wiring, and model_agreement, whose figure that run took for
one lacking a prefix). "core drawn": the core drawn whole and extracted, so
that every net of the decoder comes from the extraction (the clean-clone
CI run of commit 4a3b6af, 2026-12-25 21:41 to 22:52 UTC for this
configuration, SIGNOFF PASS, the decode and margin decks at a 10 ns print
step; the runs before it at 1 ns, `signoff run signoff/lockstrap.toml -j 6`
on commit 5026b10 and the clean-clone CI run of commit d985518, gave every
figure of the column to the digits shown but model_agreement, 2.44 mV with
the decoder at 83.16 mV); the estimates left ls_core with it, so the
schematic column is not run again.
Each figure is the worst over the corners, with its corner: tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_hot (ff,
1.98 V, 125 C, res and cap low).

| row | limit | schematic | LSB path extracted | all drawn | core drawn | sequencer | status |
|---|---|---|---|---|---|---|---|
| decode_typ: codes right of nine, mid 0.50 VDD | >= 9 | 9 (tt) | 9 (tt) | 9 (tt) | 9 (tt) | RTL by d_cosim | met |
| decode: codes right of nine, -40/27/125 C, mid 0.48 and 0.52 VDD | >= 9 | 9 in all 18 runs | 9 in all 18 runs | 9 in all 18 runs | 9 in all 18 runs | RTL by d_cosim | met |
| margin: worst FG margin, mean - 3 sigma of 40 samples | >= 30 mV | 73.6 mV (ss_cold, MAG2) | 68.6 mV (ss_cold, MAG0) | 72.1 mV (ss_cold, MAG0) | 74.8 mV (ss_cold, MAG0) | RTL by d_cosim | met |
| margin_stretch (gates nothing) | >= 60 mV | 73.6 mV | 68.6 mV | 72.1 mV | 74.8 mV | RTL by d_cosim | met |
| latch_time: START to a correct latched code | <= 2 us | 1.850 us (ss_cold, -40 C) | 1.850 us (ss_cold, -40 C) | 1.850 us (ss_cold, -40 C) | 1.850 us (ss_cold, -40 C) | kit cells | met |
| avg_current: START to latch, worst of nine codes | <= 400 uA | 72.3 uA (tt) | 72.9 uA (tt) | 73.8 uA (tt) | 74.0 uA (tt) | kit cells | met |
| quiescent: after latch, worst of nine codes, CLK running | <= 2 uA | 0.860 uA (ff_hot) | 0.859 uA (ff_hot) | 0.888 uA (ff_hot) | 0.894 uA (ff_hot) | kit cells | met |
| az_stability: AZ loop phase margin, worst stage | >= 45 deg | 90.0 deg (ss_cold) | 90.0 deg (ss_cold) | 90.1 deg (ss_cold) | 90.1 deg (ss_cold) | - (stage bench) | met |
| az_startup: AZ from either rail to 1 mV | <= 300 ns | 41.0 ns (ss_cold, MAG2 from VSS) | 41.0 ns (ss_cold) | 44.0 ns (ss_cold, MAG2 from VSS) | 44.0 ns (ss_cold, MAG2 from VSS) | - (stage bench) | met |
| model_agreement: model against decoder, worst margin, tt | <= 10 mV | - | 1.33 mV (model 78.24, decoder 76.91 mV, MAG0) | 0.12 mV (model 80.55, decoder 80.43 mV, MAG0) | 2.42 mV (model 80.72, decoder 83.15 mV, MAG0) | RTL by d_cosim | met |
| logic_bench: failed checks, Verilog view, Icarus | 0 | - | 0 | 0 | 0 | RTL, RTL with power pins, Yosys netlist | met |
| logic_reset: outputs unknown after reset | 0 | - | 0 | 0 | 0 | RTL and Yosys netlist | met |
| flow_setup: worst setup slack, routed, 5 % derate | >= 0 ns | - | 21.91 ns (ss_n40C_1v60) | 21.91 ns (ss_n40C_1v60) | 21.91 ns (ss_n40C_1v60) | routed kit cells | met |
| flow_hold: worst hold slack | >= 0 ns | - | 0.298 ns (ff_n40C_1v95) | 0.298 ns (ff_n40C_1v95) | 0.298 ns (ff_n40C_1v95) | routed kit cells | met |
| flow_drc: detailed-route and antenna violations | 0 | - | 0 | 0 | 0 | routed kit cells | met |
| fg_low (own): lowest FG over EV and power-down | >= -0.2 V | -0.005 V (ss_cold) | -0.004 V (ss_cold) | -0.004 V (ss_cold, SGN, power-down) | -0.005 V (ss_cold) | RTL by d_cosim | met |
| fg_high (own): highest FG less VDD | <= 0.2 V | -0.165 V (ss_cold) | -0.199 V (ss_cold) | -0.191 V (ss_cold, U175, EV) | -0.191 V (ss_cold) | RTL by d_cosim | met |
| valid_clear (own): VALID low after each later START | >= 8 | 8 in all 18 runs | 8 in all 18 runs | 8 in all 18 runs | 8 in all 18 runs | RTL by d_cosim | met |
| az_injection (own): FG step when AZ opens | <= 1 mV | 0.79 mV (tt) | 0.84 mV (tt) | 0.75 mV (tt) | 0.55 mV (tt) | phases from ls_phase | met |

The stage benches (az_stability, az_startup) run one stage with its own
array from its schematic. Four planted faults are caught, each a patch
applied to a copy: tests/faults/mag1_ea_polarity.patch (MAG1's array on
EA's complement line) by decode_typ, and tests/faults/reset_switch_wide.patch
(the reset switch netlisted four times wider, which moves the model's
injection figures) by az_injection, both with the paths drawn again from
the patched netlists in the copy; tests/faults/valid_not_cleared.patch
(VALID not cleared by an accepted START) by logic_bench, all in the
all-drawn run; tests/faults/lsb_via2_slip.patch (a via on the wrong bus in
the path script) by LVS in `signoff run signoff/lsb_path.toml`. The first
three are caught again in the core-drawn run, the paths and the core drawn
again from the patched netlists in the copy; the core's and the macro's
layout faults are in section 6.13. Each drawn leaf's own row (mag0_margin,
msb_margin, residual, hold, phase_skew) is in section 6 with its block, and
the core's (core_margin) and the macro's (macro_decode, macro_idle) in
section 6.13. Open items of this configuration: none in signoff/pending; the list holds two of the project's own (section 7).

Outside CI the short benches run over the whole range (`make crossings`,
crossings/crossings.toml, judged by signoff; doc/crossings.md is its table):
each of tt, ss, ff, sf and fs at 1.62 and 1.98 V and at -40 and 125 C, and
four corners that set the passives against the transistors, 24 corners, no
mismatch. The run on the extracted core, 2026-12-25 11:51 to 12:04 UTC
(commit cdbeab0, SIGNOFF PASS), decodes all nine codes in all 48 decode runs
(mid 0.48 and 0.52 VDD) with VALID cleared each time. Its worst nominal
margin is 73.40 mV at ss, 1.62 V, -40 C with res and cap low, and 73.46 mV
at ff, 1.62 V, -40 C among the range corners (MAG0 both); the best is
93.00 mV (ss, 1.98 V, 125 C). The lowest floating gate is -0.107 V (sf,
1.98 V, -40 C) and the highest 0.083 V under VDD (fs, 1.62 V, 125 C), both
more than 50 mV inside their bounds; the AZ loop's phase margin is at least
79.2 degrees (fs, 1.62 V, -40 C) and its start-up at most 44.0 ns (ss,
1.62 V, -40 C). The run before, with every leaf extracted and the wiring
between them estimated (2026-12-25 01:19 to 01:33 UTC, commit bac2748), gave
70.96 and 71.03 mV at those two corners; the 2.4 mV are read as the plate
buses' top-level wiring, 8 to 13 fF against 30 fF estimated (no run
separates it from the other changes).

## 4 Idle current budget (ff_hot: ff, 1.98 V, 125 C, CLK running, START high)

From the quiescent benches of the all-drawn run of section 3 (sequencer as
kit cells; three codes a run, pin A at ground, mid-level or VDD), and from
the sequencer alone (tests/seq/ls_seq_iq_ff.spice, kit cells, CLK running,
START held high after one decode). The split is the difference of those
runs, not a separate measurement of each block.

| part | current | source |
|---|---|---|
| sequencer: 60 kit cells, only the clock gate clocked | 0.279 uA | sequencer alone |
| analog core: phase drivers, latches, gated inverters, samplers, clamps, and pin B's strap | 0.583 uA | quiescent run with pin A at ground (0.862 uA, worst of its three codes) less the sequencer |
| pin A's strap at VDD leaking through its off samplers into the buses held at VSS | 0.025 uA | run with pin A at VDD less run with pin A at ground |
| total, worst code | 0.888 uA | quiescent run with pin A at VDD (limit 2 uA) |

With the core drawn (section 3, core drawn) the same worst code draws
0.894 uA, the phase drivers' second output finger adding little leakage.
In the macro the sequencer is the routed block, whose flow adds buffers and
hold-delay cells that the synthesised netlist lacks: row macro_idle of
`signoff run signoff/macro.toml` (2026-12-25 11:34 UTC, extracted, pin A at
VDD) gives 1.015 uA at ff_hot, about 0.12 uA over the decoder with the
synthesised sequencer, against the same 2 uA. Its decode current is likewise
above row avg_current, which runs the synthesised netlist, and has not been
measured.

## 5 Curves

Every curve below is drawn by `make plots` (tools/plots.py) from the
whole decoder's configuration in the clean-clone CI run of commit d985518
(`signoff run signoff/lockstrap.toml`, 2026-12-25 12:55 to 14:01 UTC,
SIGNOFF PASS), the core from its extracted layout.

![margins](margins.png)

The margin of every stage over the sixteen pin states at tt: bars from the
whole decoder's margin deck without mismatch, dots from the margin model on
the same netlist (both from the model bench's run). The dashed line is the
30 mV limit.

![one decode](decode_fg.png)

One decode at tt of the LSB path (pin A at VDD, pin B at 0.48 VDD: v = +3),
from the margin bench's run at tt: U075 and U125 decide 1 (their floating
gates fall), U175 decides 0 (its gate rises), and MAG0 decides odd.

![supply](supply.png)

Supply current over one decode at tt, pin A at mid-level and pin B at
ground, sequencer as kit cells (current bench): the spikes are the clock
edges of the gated sequencer and the phase drivers; the average from START
to the fall of LAT is the avg_current figure.

![mismatch](mismatch.png)

Worst margin of each of the 40 mismatch samples at ss_cold (margin bench,
fixed seeds); the dashed line is mean - 3 sigma, the margin row's figure.

![LSB path](ls_lsb_path.png)

![MSB path](ls_msb_path.png)

The drawn paths (section 6.8), LSB above, MSB below, metal stack above
diffusion: each stage's array over its inverter and switches, the plate
buses and decision lines in the channel above, the phase lines below.

![sampler](ls_sampler.png) ![latch](ls_latch.png) ![phase drivers](ls_phase.png)

The drawn sampler, latch and phase drivers (sections 6.4 to 6.6), each `make
png` from its GDS.

![gm/ID](gmid_ss_cold.png)

gm/ID of the lvt devices at ss_cold (tools/gmid/), from which the inverter
core was sized.

## 6 Design

This section gives the reasons for each block's form and sizes. A figure
named "block run" comes from a run of that block's schematic with its own
array and loads, made while sizing and not repeated by CI; "gm/ID table" is
`python3 tools/gmid/gmid.py` on the kit's device models at ss_cold
(doc/gmid_ss_cold.csv); "model" is `python3 model/weights.py`. Every MOS has
ad = as = 0.29 w and pd = ps = 2 (w + 0.29), one contacted diffusion a side,
in its schematic; drawn, the diffusions are larger (the reset nfet, for one,
0.30 against 0.12 um2), and the extracted netlists carry the drawn areas.

### 6.1 Weight table

Each stage is a row of unit capacitors (cap_mim_m3_1, 2 x 2 um) with their
top plates on the floating gate FG and their bottom plates on input lines.
In EV the lines step, and FG moves by one step a unit, in units of
VDD / Ctot. The steps of the lines are these:

| line | step a unit |
|---|---|
| pin on an L bus (returns to VSS) | -x, x the pin level over VDD |
| pin on an H bus (returns to VDD) | 1 - x |
| CP, control plate, VSS to VDD | +1 |
| CN, control plate, VDD to VSS | -1 |
| D of a pre-stage (reset low, rises on a 1) | +D, D its decision |
| DB of a pre-stage (reset high, falls on a 1) | -D |
| VSS (ballast) | 0 |

With dV = sum(n step) the stage computes f = -dV = sum(w x) + sum(c D) -
theta; its inverter output goes high (decision 1) when FG falls, that is
when f > 0. A pre-stage's decision drives its D and DB lines; a main stage's
bit is its decision, or its complement for SGN and MAG2, whose latches take
QB. The table below is printed by the model; the ideal margin is the least
|f| over the sixteen pin states over Ctot, times 1.62 V, before parasitics.

| stage | decides | Ctot (units) | ballast (units) | f | ideal margin at 1.62 V (model) |
|---|---|---|---|---|---|
| EA | A >= 0 | 15 | 10 | 4 xA - 1 | 99.4 mV |
| U025 | A+B >= -1 | 16 | 7 | 4 xA + 4 xB - 1 | 93.1 mV |
| U075 | A+B >= 0 | 15 | 6 | 4 xA + 4 xB - 3 | 90.7 mV |
| U125 | A+B >= 1 | 15 | 6 | 4 xA + 4 xB - 5 | 90.7 mV |
| U175 | A+B = 2 | 15 | 6 | 4 xA + 4 xB - 7 | 99.4 mV |
| SGN | v < 0 | 15 | 2 | 8 xA + 4 xB - 5 | 82.1 mV |
| MAG2 | \|v\| = 4 | 19 | 2 | 4 xA + 4 xB - 8 D_U175 - 1 | 78.4 mV |
| MAG1 | \|v\| in {2, 3} | 15 | 2 | 4 xA - 4 D_EA + 2 D_U025 - 2 D_U175 - 1 | 99.4 mV |
| MAG0 | v odd | 19 | 0 | 4 xA + 4 xB - 5 D_U075 + 1 D_U125 - 4 D_U175 - 1 | 78.4 mV |

Pin A carries 40 units and pin B 28, 144 units in all (model). The model's
table is the single source of the arrays (tools/arrays.py writes
ip/arrays/ from it), of both paths' layouts, of the margin bench's post
script and of the tests.

Ballast units sit on VSS and only add to Ctot. They hold two things. First,
no stage's gate moves by more than 7 units in 15 (0.47 VDD) from its trip
point, before or after its pre-stages decide, which keeps every gate inside
VSS - 0.2 V and VDD + 0.2 V with 50 mV to spare at every corner and crossing
run. Second, every stage has at least 15 units, so that the reset switch's
charge at AZ opening moves no gate by more than 1 mV. Both cost margin only
where there was margin to spare: the lowest ideal margins stay MAG2's and
MAG0's, 78.4 mV, as in the plan; MAG2 needed two units for its range and
MAG0 none.

### 6.2 Inverter core (ls_fginv_core)

The core is an lvt inverter. At ss_cold a standard pair needs Vtn + |Vtp| =
0.68 + 1.11 = 1.79 V against 1.62 V and sits below threshold at its trip
point; the lvt pair needs 0.57 + 0.66 = 1.23 V (operating-point run of the
kit's devices at ss, -40 C).

The nfet is 0.42/0.5 um, the lvt nfet's least width. The gate area on FG is
what the array sees as parasitic capacitance and what carries the output's
pull-back, so both devices are as small as the kit allows at L = 0.5 um. At
ss_cold the trip point is 0.44 VDD, where ID/W is 5.5 uA/um and gm/ID about
14 /V (moderate inversion, gm/ID table): gm is about 44 uS with both devices,
which sets the auto-zero time constant C_FG / gm at about 5 ns for 19 units.
At tt the pair draws about 8 uA at its trip point, against a budget of 12 uA
(block run).

The pfet has the same W and L. At VSG = 0.9 V and L = 0.5 um the lvt pfet's
ID/W at ss_cold is close to the nfet's at VGS = 0.72 V (gm/ID table), so the
equal pair trips at 0.44 VDD at ss_cold and tt and at 0.45 VDD at ff_hot
(block runs), near the 0.46 VDD that the FG range budget assumes. L = 1 um
would need a pfet three times wider (five times less current per um) and
triple its gate area.

The FG parasitics of the cell (gates, switch junctions and overlaps) are
about 2.8 fF at every corner (block runs). The output's pull-back on FG for
a 100 to 110 mV step on U075's nine units is given below, from block runs of
the schematic; L = 0.5 um gives less pull-back than 0.75 or 1 um, since at a
fixed W the overlap charge stays and the channel charge grows with L.

| corner | output rising | output falling | budget |
|---|---|---|---|
| ss_cold | 1.5 mV | 1.4 mV | 4 mV |
| tt | 2.4 mV | 1.9 mV | 8 mV |
| ff_hot | 3.1 mV | 2.2 mV | - |

The header is a standard pfet_01v8, 1.5/0.25 um, on while EN. At ff_hot a
pfet at L = 0.15 um leaks about 0.2 uA/um off and one at 0.25 um about
35 pA/um (block run in idle), against 0.6 uA for all the gated blocks
together. In triode with VSG = VDD it drops about 11 mV at ss_cold, so the
lvt pair keeps its headroom.

The idle clamp pulls OUT to VSS while EN is low; with AZ closed, FG follows
it through the reset switch. The decoder therefore idles with every floating
gate at VSS, and the buses, returning to VSS at the end of a decode, cannot
drive a floating gate below VSS (by arithmetic, SGN would otherwise fall to
about -0.8 V after code +4). The clamp only holds a gated-off node and is of least size.

The reset switch is a transmission gate. Its n side, an lvt nfet of least
width and length, conducts alone in every state: FG and OUT always have one
terminal low enough (at the trip point VGS = 0.56 VDD, 0.3 V above the lvt
threshold at ss_cold; from either rail one terminal is near VSS). It is kept
small, since its junction and overlap sit on FG and its channel charge is
what it injects when AZ opens. The p side is a standard pfet_01v8,
0.42/0.5 um, whose overlap on AZB offsets the n side's on AZ. An lvt pfet
there has no threshold left at ff_hot with AZ open, OUT at VDD and FG near
VSS (U075's largest fall): it leaks 79 nA into FG at L = 0.5 um and 8.8 nA
at 1 um, and at 2 um still moves FG by 13 mV over EV; the standard pfet
leaks 10 pA there (operating-point block runs at ff_hot).

### 6.3 Output gates (ls_fginv_pre, ls_fginv_main)

A stage's outputs are NAND(EV, OUT) and its inverse. With EV low the series
nfet on EV is off, so OUT resting at its trip point in AZ draws no crowbar
current, and DB (QB) is held high, D (Q) low. The NAND's OUT nfet is long
(0.42/0.5 um) and its pfets wide (0.84/0.15 um), so its threshold on OUT
sits above the inverter's trip point: when EV rises before a pre-stage has
decided, DB sags only slowly (to 0.69 VDD after 30 ns at ss_cold, block
run), and D does not glitch into the arrays that it drives; in a main stage
Q stays low while OUT waits for the pre-stages. The gates are of standard
devices, for low idle leakage at ff_hot; once a stage decides, its gate sees
OUT near the rails. EVB is not used by this gate form; the port list is the
same for every stage and its phase driver.

A pre-stage's D driver (pfet 1/0.25, nfet 0.5/0.15 um) drives up to 14
units (D_U175: 157 fF at cap high) and about 20 fF of wiring and bottom-plate
straps, to the rails in a few ns at ss_cold. A main stage's Q driver
(0.42/0.25 and 0.42/0.15 um) drives one latch input and wiring, about 5 fF,
in about 1 ns at ss_cold. Both pfets are off in idle with their outputs low
and are 0.25 um long for their leakage at ff_hot, as the header.

The main stages share the pre-stages' core at the same sizes. A main array
is larger (13 to 19 units, 120 to 213 fF), so the core's 2.8 fF and its
pull-back weigh less than on a nine-unit pre-stage, and its auto-zero, about
5 ns at ss_cold, is far inside 300 ns. Longer devices would add gate area on
FG and buy nothing that a stage needs.

### 6.4 Sampler (ls_sampler)

Each pin feeds two plate buses, an L bus that returns to VSS in EV and an H
bus that returns to VDD. The sampling gate must pass a mid level (0.48 to
0.52 VDD), where both lvt devices are near threshold at ss_cold. With the
nfet at 4/0.5 um and the pfet at 2/2 um it gives about 5 kOhm at 0.52 VDD
and 2.6 kOhm at 0.48 VDD at ss_cold (operating-point runs), so Ron Cbus is
about 4 ns for the heaviest bus, pin A's L bus (about 0.6 pF drawn), against
a budget of 30 ns; the pin's own 100 kOhm and 2 pF dominate the settling.

In idle a strap may sit at VDD with its bus held at VSS. At ff_hot with
1.98 V across it, pfet_01v8_lvt leaks about 1 uA/um at L = 0.35 um,
25 nA/um at 1 um and 5 nA/um at 2 um (operating-point runs), so the p side
is 2 um long, about 10 nA a sampler; the lvt nfet at L = 0.5 um leaks about
0.2 nA/um there. The return and idle switches pass a rail with full gate
drive and are of standard devices: Ron about 2 kOhm at ss_cold, Ron Cbus
about 1 ns. The return switch is a transmission gate so that one cell
serves either rail; the return pfet of an H bus has VDD across it in idle,
where at L = 0.15 um it would leak about 0.4 uA at ff_hot, so it is 0.25 um
long. The buses are released from VSS one cycle before SMP, so that the
sampler never drains a pin through the bus's VSS switch.

In that cycle each sampler pre-charges its bus toward the pin. An lvt nfet
(4/1 um) with its gate on the pin follows it from VDD, in series with three
pfet_01v8 (2/0.25 um) on RELB, SMP and RET, so the path conducts only while
REL is on and both SMP and EV are off: off in idle (buses at VSS), while
sampling (no current into the pin) and in EV (no fight with the return
switch). The bus rises to about the pin level less a threshold, so the kick
that SMP then draws from the strap's 2 pF through 100 kOhm is about a
threshold rather than the whole pin level, and the pin drives only a gate.
Without it, the kick VDD Cp / (2 pF + Cp) of buses resting at VSS decays
with 100 kOhm (2 pF + Cp) over the 1.30 us of AZ; drawn, pin A's two buses
carry about 0.8 pF (0.45 pF of units at cap high, 0.28 pF of the paths'
extracted wiring, 0.06 pF of top-level wiring), which left 5.55 mV at AZ
opening (ss_cold, pin at VDD) against the 3 mV budget. The attempts are in
doc/failures.md; the table below gives the residual of the pre-charged
sampler.

The residual of row residual (signoff/sampler.toml, extracted sampler,
`signoff run signoff/sampler.toml`, 2026-12-25 00:42 UTC) is the strap's
source less the bus as AZ starts to fall, in mV, at most 3:

| pin level | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDD | 1.620 | 2.184 | 1.330 |
| 0.52 VDD | 1.171 | 1.589 | 0.881 |
| 0.48 VDD | 1.118 | 1.540 | 0.840 |

The same bench on the sampler's schematic gave 2.147 mV at ss_cold with the
pin at VDD (2026-12-24 23:45 UTC, bus wiring of an earlier extraction).

The sampler is drawn by `layout/ls_leaf.py ls_sampler` in 407.05 um2: one row of nfets and one of pfets in its well, taps at both ends of each, one metal2 track a net, every port labelled; zero DRC errors and an LVS match in the same run.
### 6.5 Phase drivers (ls_phase)

Every phase line comes as a true and complement pair from one cell: the
true output through two inverters, the complement through an always-on
transmission gate and one inverter, so that the gate's delay stands in for
the first inverter and the two edges cross together. This matters most on
AZ and AZB: the n and p halves of each reset switch then inject opposite
charges into the floating gate at the same moment. The lines carry 40 to
150 fF of extracted wiring besides the gates they drive (doc/wire_loads.md).
Six pairs (ls_phase_pair: EN, REL, SMP, EV, LAT, CP) drive each line through
two output fingers (n 2 x 1/0.15, p 2 x 2/0.25 um); the reset-switch pair
(ls_phase_pair_az) keeps one finger, since a faster AZ edge moves the reset
switch's charge split (doc/failures.md). The cells stay powered in idle, where
their leakage counts against 2 uA at ff_hot, so every pfet is 0.25 um long.
CP steps from VSS to VDD in EV and CN from VDD to VSS; each has one unit a
stage, and its own driver keeps it a clean rail. The true output of the REL
pair is not used.

The drivers are drawn by layout/ls_phase.py in 2334.0 um2, a row a pair with
taps at both ends of each row and a well a row (the rows differ in length),
metal3 trunks for the supplies, every port labelled; zero DRC errors and an
LVS match (`signoff run signoff/phase.toml`, 2026-12-25 11:25 UTC).

Row phase_skew of that run, the worst time between a true line's and its
complement's crossings of VDD/2 over six pairs and both edges, each line
loaded by the gates it drives in the decoder and its wiring from the core's
extraction, held to 1 ns (under it the two halves of every switch release
together, short against the AZ loop's 41 ns settling at ss_cold and the
50 ns between phase edges): 292.1 ps at tt, 412.4 ps at ss_cold (AZ and AZB,
falling input) and 294.9 ps at ff_hot, extracted. With one output finger in
every pair and the 35 fF estimates it had been 441, 780 and 291 ps
(2026-12-25 00:47 UTC); the same drivers on the core's extracted loads gave
1141.6 ps at ss_cold (CP and CN), which the second finger fixed.

### 6.6 Output latch (ls_latch)

A latch is loaded only while LAT, is always powered and holds its bit
through power-down. Standard devices at L = 0.5 um keep the leakage of this
always-on cell small at ff_hot, and the pfets of its transmission gates are
0.25 um long, since the input gate may hold VDD across. LAT lasts two cycles
(100 ns), so speed is of no concern. The input gate is wider than the
feedback gate, and the forward inverter stronger than the feedback inverter
(whose devices are 0.42/1 um), so a new D overwrites the held state at ss_cold from either
state. Q and QB each drive a setting input of the regulator.

The latch is drawn by `layout/ls_leaf.py ls_latch` in 362.6 um2, as the sampler is; zero DRC errors and an LVS match (`signoff run signoff/latch.toml`, 2026-12-25 00:42 UTC).

Row hold of that run writes 1, 0, 1, 0 from a main stage's Q driver in
the 100 ns LAT window and reads each bit 0.8 us after power-down, 20 fF on
the output: 4 bits of 4 right at tt, ss_cold and ff_hot (extracted), and on
the schematic.

### 6.7 Wire loads (ls_core)

No estimated wire load remains in the decoder: the arrays, the paths and,
since the core is drawn whole (section 6.13), the wiring between the blocks
come from Magic's extraction, capacitance only. Until the core was drawn,
ls_core carried the estimates below; they left it with the drawn core, and
the schematic column of section 3 is the last run made with them.

| nets | wire | load a net (estimate, gone) |
|---|---|---|
| plate buses PA_L, PA_H, PB_L, PB_H | about 300 um of metal2 from the samplers to the paths | 30 fF |
| phase lines EN..CN, both polarities | about 400 um of metal1 across the two paths | 35 fF |
| decision line D_U175, LSB path to MSB path | about 100 um of metal2 | 8 fF |
| main outputs into the latches | - | 5 fF |

Five leaf benches stand in for the rest of the decoder around one drawn
block (sampler_residual, phase_skew, latch_hold, msb_margin, lsb_margin).
Their line and bus loads are written by the build from the core's extraction
(`make wire-loads`, tools/wire_loads.py: each net's wiring in the extracted
core less the bench's own extracted leaf's, lumped to VSS), so a new layout
of the core changes them at the next build; doc/wire_loads.md gives the
figures and the run. A path simulated from its schematic (`signoff sim ...
--schematic`) holds only its units and devices on each floating gate.

### 6.8 Path layouts (ls_lsb_path, ls_msb_path)

layout/ls_path.py draws each path from its netlist and the weight table:
ls_lsb_path (MAG0 with U075, U125, U175) in 8565.1 um2 and ls_msb_path (EA,
U025, SGN, MAG2, MAG1) in 10487 um2 (`signoff run signoff/lsb_path.toml` and `signoff run signoff/msb_path.toml`, 2026-12-25 00:48 UTC: zero DRC errors in KLayout's and Magic's decks, LVS match). Each array is three rows of 2 x 2 um
units at one pitch, its units placed in point-symmetric pairs about the
centre unit (the control unit), with a ring of dummy units whose top plates
are tied to VSS; ballast units take the places beside interior dummies. The
top plates are joined plate to plate in metal4, every active unit carrying
the same metal4 stubs over its own plate's margins, and one riser runs down
the column gap nearest the inverter's gate pins, so the metal1 line over
the devices is about 11 um. The plate buses run in metal2 under the units.
On the phase channels EV lies between AZ and AZB, and each of AZ and AZB has
a free track on both sides: their coupling into the floating gates and
reset switches sets the step at AZ opening (section 6.2, doc/failures.md).

The extracted capacitance on each floating gate (Magic, C only, nominal;
unit plates excluded) splits in two. (a) The fringe to the stage's own input
lines, ballast included, scales each weight with its units and costs no
margin as long as each line's share of it equals its share of the units.
(b) Everything else (to VSS outside the ballast, to other stages' lines, the
route to the inverter) attenuates every step; with the devices' own
capacitance (about 2.8 fF) it is held to 12 % of the unit sum, and aimed at
8 fF. The table below gives both parts, in fF, before the routing above
(the LSB path as released and the MSB path as first drawn by the same
script, 2026-12-24 23:10 UTC) and after it (2026-12-25 00:48 UTC, the extraction of those runs), from `python3
tools/fg_wiring.py` on the netlists that `signoff extract` writes.

| stage | units | (a) before | (b) before | (a) after | (b) after | of which to VSS | (b) + devices, of unit sum | worst line share, fringe against units |
|---|---|---|---|---|---|---|---|---|
| U075 | 15 | 12.96 | 8.60 | 12.94 | 6.50 | 5.80 | 6.7 % | B_H 43.49 against 44.44 % |
| U125 | 15 | 12.96 | 8.60 | 12.94 | 6.50 | 5.80 | 6.7 % | B_L 43.49 against 44.44 % |
| U175 | 15 | 12.96 | 8.60 | 12.94 | 6.50 | 5.80 | 6.7 % | B_H 43.49 against 44.44 % |
| MAG0 | 19 | 16.36 | 11.96 | 16.43 | 7.46 | 6.77 | 5.9 % | B_L 20.53 against 21.05 % |
| EA | 15 | 12.85 | 8.63 | 13.28 | 6.16 | 5.47 | 6.5 % | A_L 79.65 against 80.00 % |
| U025 | 16 | 13.51 | 10.72 | 13.98 | 6.70 | 5.99 | 6.5 % | B_L 44.02 against 44.44 % |
| SGN | 15 | 12.72 | 8.83 | 12.72 | 6.71 | 6.01 | 6.9 % | CP 8.17 against 7.69 % |
| MAG2 | 19 | 16.35 | 11.84 | 16.32 | 7.50 | 6.77 | 5.9 % | CP 6.13 against 5.88 % |
| MAG1 | 15 | 12.86 | 8.97 | 12.92 | 6.56 | 5.87 | 6.8 % | DB_U025 15.86 against 15.38 % |

Part (b) is at most 7.50 fF (MAG2), inside the 8 fF aim on every floating
gate, and at most 6.9 % of the unit sum with the devices. Every line's
share of the fringe lies within one point of its share of the units (the
check that tools/fg_wiring.py makes; before, up to 1.28 points on SGN).
Read as a ratio of the two shares, the lines of two or more units lie
within 3.1 % (MAG1's DB_U025) and the one-unit control lines within 6.2 %
(SGN's CP), so by that reading the 1 % is missed. In capacitance the largest
weight error is MAG0's B_L, 0.085 fF under its share (0.009 unit), at most
about 0.7 mV of margin on a full-supply step; the extracted runs of
section 3 carry these errors, and they are not trimmed.

### 6.9 Sequencer (ls_seq)

The sequencer runs a decode from the bench clock, one decode for each
rising edge of START. The steps below are counted in gated clock edges from
the wake edge.

| edge | change | note |
|---|---|---|
| t0 | en = 1 | wake: the only flop that may change |
| t1 | rel = 1 | buses released, one cycle before SMP |
| t2 | smp = 1 | AZ, already on, runs N_AZ = 26 cycles from here |
| t28 | az = 0 | t2 + N_AZ |
| t29 | smp = 0 | |
| t30 | ev = 1 | |
| t34 | lat = 1 | t30 + N_EV; ev stays on |
| t36 | lat = 0 | t34 + N_LAT: code latched |
| t37 | az = 1 | FG held at trip while the plates return |
| t38 | ev = 0 | return switches open first |
| t39 | rel = 0 | then the buses return to VSS |
| t40 | en = 0 | |
| t41 | ack = req | run off, VALID on |

No two of rel, smp, az and ev change on one edge. START to the fall of LAT
is the wake (at most one clock period) plus 36 periods: at most 37 x 50 ns =
1.85 us. REL rises one edge after EN, since the wake edge may change EN
alone; EV and REL fall on two edges, EV first, so that a bus never has its
return switch and its VSS switch on together.

The sequencer has 13 flops: the six phase outputs, a five-bit counter, and
req and ack. Each phase output is its own flop; the outputs stay constant
through the AZ wait, so that wait needs ceil(log2(N_AZ + 3)) counter bits of
its own; and the one-decode-an-edge handshake needs req and ack. The counter
serves the AZ wait and the EV and LAT steps, and its top bit doubles as the
flag that a decode has been seen. No flop is clocked in idle: only the kit's
clock gate sky130_fd_sc_hd__dlclkp_1 sees CLK. The counter's width keeps the
AZ wait (up to N_AZ + 2) and the count after EV on (up to N_EV + N_LAT + 4)
below the top bit, so that neither looks like a start value nor sets the
flag.

A START edge toggles req (its D is not ack) and run = req xor ack. While a
decode runs req already equals not ack, so a further edge leaves req as it
is and is ignored; START held high gives no further edge, hence one decode.
The clock gate's latch is transparent while CLK is low and run rises
asynchronously, so the first gated pulse may be a runt. While en = 0 and the
counter is at a start value, every flop but en has D equal to Q, so a runt
edge either sets en or leaves every flop as it was, and a metastable en has
one whole clock period to resolve before any flop reads it.

VALID is the seen flag and not run. req changes only at a START edge, ack
and the counter only on a gated edge, when req equals ack; so VALID falls
only with req and rises only on the done edge, where both of its inputs
rise: it cannot glitch. The asynchronous reset puts every flop in idle (AZ
closed) and holds VALID low until the first decode completes.

Yosys (read_slang, the kit's tt Liberty) maps the RTL to kit cells, keeps
the clock gate as the kit cell, and maps constants to tie cells and assigns
to buffers, so that the netlist holds kit cells only. The same Yosys run
numbers its internal nets (rename -enumerate) and writes the netlist both as
Verilog and as JSON (write_json); tools/seq2spice.py reads the JSON and
writes a SPICE subcircuit in the kit's pin order (read from the kit's SPICE
library), with VPWR and VPB on VDD and VGND and VNB on VSS, and stops on an
unknown cell or pin, an unconnected pin, a constant or an alias.

### 6.10 Margin model (model/margin.py)

The model predicts the margin of every stage at each of the sixteen pin
states. For one stage, with the lines' steps dV_k in EV (section 6.1, times
VDD) and C_k the capacitance from line k to the floating gate, unit plates
and wiring together, the charge moved onto the gate is

    q = sum_k C_k dV_k + q_EV

(q_EV the EV lines' own coupling), and the gate moves by

    dV_FG = V_inj + q / C_sum + V_pull

where C_sum is everything on the gate, V_inj the step when AZ opens and
V_pull the output's pull-back, each taken in the direction the gate moves.
The margin is dV_FG with the sign the stage's decision asks for. Its sigma
adds unit mismatch (0.47 % / sqrt(area) a unit, the kit's 0.15 um added to w
and l; each unit's share is n (sigma_u (dV_k - q / C_sum) / C_sum)^2), the
reset's kT / C_sum and the inverter's own noise at the gate.

The capacitances C_k are read from the netlist that is simulated: the
extracted LSB path for U075, U125, U175 and MAG0 and the extracted MSB path
for EA, U025, SGN, MAG2 and MAG1 (on a schematic run, the arrays alone). V_inj, V_pull and C_sum
(which adds the device capacitance that no netlist holds) come from block
runs at the same corner, six decodes of each stage from
benches/model_steps.sp: two step sizes in each direction give C_sum as
their charge difference over their step difference, and V_pull as what is
left over. The inverter noise is an estimate from .noise (398 kHz to
10 GHz, both devices at the gate), since ngspice has no periodic noise; it
leans high, as kT/C counts the switch once more.

The model bench (benches/model.py) runs those block runs and then the whole
decoder's margin deck on the same netlist without mismatch, and prints the
difference of the two worst margins (row model_agreement). At tt
(the model bench of the all-drawn run of section 3, 2026-12-25, every leaf
extracted) the model's worst is 80.55 mV and the decoder's 80.43 mV, both
MAG0 with pin A at ground and pin B at mid 0.48: 0.12 mV apart. Every stage
agrees within 0.34 mV (SGN). The model's sigma there is 0.33 mV (mismatch
0.24 mV, noise 0.22 mV); the injection step is -0.52 mV on EA and on U075,
and U075's pull-back -1.00 mV rising and +1.12 mV falling. With the LSB
path alone extracted (2026-12-24) the worst were 78.24 and 76.91 mV, 1.33 mV
apart.

### 6.11 Verilog view and sequencer checks

verilog/lockstrap.v wraps rtl/ls_seq.sv in a behavioural core: at AZ opening
it reads each pin (a `real`, fraction of VDD), in EV it decides each stage
by the weight table's sum (verilog/ls_weights.vh, written from the table by
tools/weights_vh.py), and at LAT it latches the four bits. The logic bench
(benches/logic/tb_lockstrap.sv, Icarus) checks in that view the order and
count of every phase, one decode per START edge, START held high, an edge
during a decode, a runt first gated clock at wake, VALID low from an accepted
edge until power-down is done, reset in the middle of a decode, and all
sixteen pin states; it runs on the RTL, on the RTL with power pins and on
the Yosys netlist (row logic_bench). The reset test (benches/logic/tb_reset.sv)
counts outputs that are ever unknown after reset, on the RTL and on the
netlist (row logic_reset).

tools/flow.py takes ls_seq through the kit's stock OpenROAD flow (sky130hd)
into build/flow/ on two cores: constraints in flow/ls_seq/constraint.sdc
(CLK 50 ns, START a clock of its own for the request flop, the handshake and
RST_N bounded to one period, a 5 % derate early and late), slow view
ss_n40C_1v60 and fast view ff_n40C_1v95, both at -40 C, since at 1.60 V the
ss cells are slower cold than hot. It prints the worst setup and hold slack
over both views and the detailed router's and antenna check's violations
(rows flow_setup, flow_hold, flow_drc). `make` runs it; the sign-off bench
reads that run's reports (`--reports`), so the block judged is the one the
macro places. The flow's own LVS fails as installed and is not run; the
routed block's LVS is the macro's (section 6.13).

### 6.12 Benches

The margin bench (benches/margin.sp) runs sixteen decodes in one transient,
3 us apart: START at 137 ns plus 3k us, held 1 us; pin A steps every four
decodes (0, 0.48, 0.52, 1 VDD) and pin B cycles its four levels within them,
each pin through 100 kOhm and 2 pF. The straps change 1.9 us after each
START, once the code is latched, and settle for ten time constants before
the next auto-zero ends. The sequencer is the RTL by d_cosim. The run writes
fg.data: time, the phase lines en, az, ev and lat, and the nine floating
gates (five in the MSB path, four in the LSB path). benches/margin.py cuts
it at each rise of en, reads every gate just before AZ opens (its trip
point) and at the fall of LAT, and prints worst_mv (negative where a stage
decides wrong), worst_STAGE_mv, fg_min_v and fg_max_v over EV and
power-down, and fg_over_vdd_v = fg_max_v - VDD.

Each drawn block has a bench of its own, run on its extraction by its own
configuration. lsb_margin and msb_margin run one decode of a path through
the samplers and the phase drivers, the pins through 100 kOhm and 2 pF, at
each stage's hardest pin states (least |f| by the weight table), and print
the worst margin; the MSB path's D_U175 comes from a transistor copy of
U175's output driver, with the LSB path's units on the line. The sampler's
bench (sampler_residual) feeds both samplers of a pin from one source, loads
every bus with the array units it drives (each stage's array on its own
inverter core, AZ closed), 30 fF of top-level wiring and both paths'
extracted bus wiring, drives the phases through ls_phase with the
sequencer's edges (EN, REL one cycle later, SMP one more, AZ opening 26
cycles after SMP), and prints the source less the bus as AZ starts to fall.
The latch's bench (latch_hold) writes 1, 0, 1, 0 from a main stage's Q
driver in the 100 ns LAT window and reads each bit 0.8 us after power-down,
20 fF on the output. The phase drivers' bench (phase_skew) drives each input
through a real edge, loads every line with the gates it drives in the
decoder and its 35 fF of wiring, and prints the worst time between a true line's and its complement's
crossings of VDD/2, over six pairs and both edges.

The stability bench holds every stage in AZ (AZ closed, EN on, EV low), so
that each floating gate sits on its own inverter output through the reset
switch. Each stage carries its own array with the plates at their AZ-phase
levels: pin buses on pins at VDD/2 through 100 kOhm with 2 pF, CP low, CN
high. Each pre-stage's D and DB lines are driven by its own output gate into
the main arrays that use them, with 10 fF of wiring, and each main output
drives about 5 fF. Every stage has its own pins, so that no stage's
injection reaches another. The loop is not cut: FG and OUT are its only two
nodes, and two AC runs inject a unit current into every FG (run 1) and into
every OUT (run 2). This gives each stage's impedance matrix, z11 = v(fg) /
i_fg, z21 = v(out) / i_fg, z12 = v(fg) / i_out and z22 = v(out) / i_out.
Its reciprocal part is the passive feedback from OUT to FG (the reset switch
and every overlap and junction between the nodes), its non-reciprocal part
the inverter's transconductance. The return ratio of that transconductance,
the loop's gain broken at FG with both sides loaded as in the circuit, is

    T = z12 (z12 - z21) / (z11 z22 - z12^2)

(from Y = Z^-1: T = gm Yf / (Y1 Y2 + Yf (Y1 + Y2)) with Yf = -y12, Y1 =
y11 + y12, Y2 = y22 + y12 and gm = y21 - y12). T is about gm/gds at low
frequency, and the phase margin is 180 degrees plus its phase where |T|
falls through 1. A lumped two-node loop with a known return ratio
(tests/cases/loopgain_known.sp) checks the formula at two values of gm.
Each floating gate carries its path's extracted wiring, 19 to 24 fF
lumped to VSS (section 6.8). At tt the gain at 1 kHz is 37.8 in every stage
and the worst phase margin 90.5 degrees, SGN's (`signoff sim
signoff/lockstrap.toml stability startup --corner tt,ss_cold,ff_hot`,
schematic stages, 2026-12-25 01:04 UTC).

The start-up bench runs two copies of the nine stages with the same plates
and loads. One starts from idle (EN low, AZ closed, the clamp holding OUT
and FG at VSS: the operating point at t = 0), the other with every FG at
VDD. At t = 0 EN rises with a 1 ns edge while AZ stays closed and EV low.
The settling time is the last instant at which FG is 1 mV or more away from
its value at the end of the 400 ns run (its trip point), counted from the
start of the EN edge; each gate carries the same extracted wiring as in
the stability bench. At tt the worst is 21.2 ns, MAG2 from VSS (the run
above).

The decode bench decodes the nine pin combinations back to back in one
transient, since d_cosim does not survive a reset of the circuit. START
rises every 3 us from 137 ns; the straps change 1.9 us after each START,
once the code is latched, and settle for ten time constants before the next
auto-zero ends. The order v = -4 +3 -3 +4 0 -1 +2 -2 +1 holds two
complementary pairs (1100 and 0011, 1011 and 0100), so every latch flips
both ways. Each code is read 2.9 us after its START, after EN has fallen and
VALID has risen (about 2.2 us) and just before the next START, so it must
survive its power-down. The bench also counts VALID low 100 ns after each
later START edge.

The whole-decoder benches share one board: the straps through 100 kOhm with
2 pF at each pin, the clock at 20 MHz from 1 kOhm with 2 ns edges, reset and
START through 1 kOhm, and 20 fF on each output. With the sequencer as kit
cells, reset is low from the start (the operating point holds every flop in
reset) and released at 61 ns. With the RTL sequencer, Icarus runs
rtl/ls_seq.sv through ngspice's d_cosim into the same transistor phase
drivers, at about a seventh of the CPU time of a decode; the bridges stand
in for the kit flops' inputs and outputs only, with 0.3 ns output edges, and
reset falls at 5 ns, since an event-driven flop sees no reset that is low
from time zero.

The gm/ID table holds each device at |VDS| = VDD/2 with its source and body
on their rail, and a twin at |VDS| + 10 mV gives gds by difference; the gate
sweeps from 0 to VDD (the pfets' gates at VDD less the sweep), and gm is the
derivative of ID along the sweep. The sequencer's own decks
(tests/seq/ls_seq_tt.spice, tests/seq/ls_seq_iq_ff.spice) give the input
buffers a supply of their own, so that i(VDD) is the sequencer's alone, and
load each output with 20 fF for the phase drivers' inputs and wiring.
`make cpu` runs one decode at ss_cold (pins at supply and mid, 2.3 us)
twice, with the sequencer as kit cells and as RTL, and prints the transient
analysis time of each, which leaves out the kit's 12 s model load.

### 6.13 Layout of the core and the macro (ls_core, lockstrap)

The core is drawn by layout/ls_core.py: it places the drawn leaves of the
same build by reference and adds straight tracks, with no router. Its
floorplan is in the table below (origins in um, leaf sizes from their GDS).

| leaf | w x h (um) | count | place | origin |
|---|---|---|---|---|
| ls_lsb_path | 180 x 48 | 1 | lower row | 0, 0 |
| ls_msb_path | 226 x 46 | 1 | upper row, left-aligned over the LSB path | 0, 50.3 |
| ls_sampler | 32 x 13 | 4 | column at the left edge, A_L, A_H, B_L, B_H from the top | -37.7, 79.0 to 38.5 |
| ls_phase | 40 x 58 | 1 | right of the LSB path, under the MSB path's end | 197.0, -17.5 |
| ls_latch | 38 x 10 | 4 | right of the phase drivers: MAG1, SGN, MAG2, MAG0 from the bottom | 241.0, 50.3 to 80.3 |

The core is 328.9 x 115.0 um (37824 um2). PA and PB enter at the left edge
on metal3; en_i..lat_i and SGN..MAG0 leave at the right edge on metal2; VDD
and VSS are labelled on the ring's right side. Every top-level track is
metal2 (horizontal) or metal3 (vertical), 0.3 and 0.4 um wide; metal3 tracks
sit 0.9 um apart, as wide as their via pads.

- Plate buses: a metal3 channel between the sampler column and the paths'
  left ends, PB_H, PB_L, VSS, PA_H, PA_L from the left, so VSS lies between
  the A pair and the B pair. Each bus runs from the LSB path's track to its
  farthest load: PA_H ends at its sampler (the LSB path is its only path),
  PA_L, PB_L and PB_H at the MSB path's top channel.
- Phase lines: a metal3 channel right of the LSB path (CN, CP, SMP, SMPB,
  RELB, VSS, VDD, ENB, EN, EVB, a free track, AZB, EV, AZ, a free track), so
  EV lies between AZ and AZB with a free track beside the group. The LSB
  path's channel tracks run on 0.8 to 12.5 um in metal2; the MSB path's
  tracks are landed on from below, through its bottom margin, which has no
  metal3. AZ's top-level run is about 72 um and crosses no floating-gate
  wiring (that stays inside the paths, on metal4). CP reaches the MSB path's
  top channel up a second channel right of the phase drivers, which also
  carries LAT, LATB and three decision lines to the latches.
- Sampler lines: SMP, SMPB and RELB run under the LSB path to the left edge,
  0.9 um or more apart, since SMP and SMPB swing in opposite directions;
  the samplers take EV and EVB from the LSB path's channel at its left end.
- Decision lines: MAG0 rises through the LSB path's right margin (no
  metal3 there); SGN and MAG2 drop through the MSB path's bottom channel
  into a 2.6 um gap under it and run right to their latches; MAG1 runs
  straight into its latch; D_U175 runs from the LSB path's top channel up the
  MSB path's right margin, about 90 um.
- Supplies: a ring of 1 um metal4 lines top and bottom and metal3 sides,
  strapped to every leaf's rails (both paths at both channels, the samplers,
  latches and drivers), with 15 substrate taps along the bottom VSS line,
  20 um apart.

The core passes DRC in KLayout's and Magic's decks and matches its
schematic in LVS, and its LEF passes signoff's check; row core_margin, the
worst nominal floating-gate margin over the sixteen pin states at ss_cold
with no mismatch, is 75.43 mV (MAG0) against 30 mV (`signoff run
signoff/core.toml`, 2026-12-25 11:54 UTC, commit 5026b10, extracted). A planted fault,
tests/faults/core_cn_via_dropped.patch (the CN line drawn onto the LSB
path's CN track without its via), is caught by LVS.

![ls_core: samplers left, LSB path below the MSB path, phase drivers and latches right, ring around](ls_core.png)

The macro lockstrap is drawn by layout/lockstrap.py: ls_core and the
sequencer's routed block (the final GDS of tools/flow.py, a 70 x 70 um die),
turned half a turn so that its output side faces the core, with every kit
cell taken from the kit's own GDS. Seven tracks join the sequencer's
outputs to the phase drivers' inputs; its ports and the core's outputs
leave at the right edge, PA and PB at the left. The routed block's substrate
is marked as a node of its own (layer 81/53), so that its ground joint to
the macro's VSS is checked by LVS rather than made through the substrate.
The macro is 408.2 x 118.5 um (48372 um2); its pins are the ports of
lockstrap (VDD VSS PA PB CLK RST_N START SGN MAG2 MAG1 MAG0 VALID),
labelled on metal in the top cell. Its LVS schematic is the flow's final
netlist (read by Yosys, converted by tools/seq2spice.py), since the flow
resizes and buffers the synthesised cells; the flow places no decap, and its
266 fill and tap cells carry no devices.

The macro passes DRC in both decks, LVS (the routed kit cells matched at the
first attempt) and its LEF check (`signoff run signoff/macro.toml`,
2026-12-25 11:34 UTC, SIGNOFF PASS, extracted, the sequencer's kit cells
from the routed layout). Row macro_decode, one three-code run at tt and one
at ff_hot (pin A at VDD, each code held through power-down with VALID
high), latched 3 codes of 3 at each. Row macro_idle, the supply current
after the latch at ff_hot with CLK running, which counts the routed
sequencer's buffers and hold-delay cells, is 1.015 uA against 2 uA (0.379 uA
at tt; 0.888 uA in the whole decoder's all-drawn run with the synthesised
sequencer). A planted fault, tests/faults/macro_vss_joint.patch (the
sequencer's VSS straps left out), is caught by LVS: the marked substrate
comes out as a net of its own.

![lockstrap: the core and, at the right, the routed sequencer](lockstrap.png)

## 7 Three-pin mode (lockstrap3)

lockstrap3 reads three strap pins and latches v = 9A + 3B + C, -13..+13, as
a sign bit and four magnitude bits, from the blocks of the two-pin decoder:
the same sampler, inverter cores, output gates, latch, phase driver and
sequencer, with seventeen stages of its own. It is not drawn: every figure
of this section is from the schematic, with the estimated wire loads of
doc/wire_loads.md (section Loads of the three-pin core).

### 7.1 Pins

The pins are those of lockstrap with one more strap and one more code bit.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62..1.98 V |
| PA, PB, PC | analog in | strap: ground, mid-supply (0.48..0.52 VDD) or supply; up to 100 kOhm source and 2 pF; PA is the weight-9 trit, PB weight 3, PC weight 1 |
| CLK, RST_N, START | in | as lockstrap |
| SGN MAG3 MAG2 MAG1 MAG0 | out | code, sign-magnitude of v (section 7.2); held through power-down until the next decode latches |
| VALID | out | as lockstrap |

A decode runs the phases of section 2 unchanged: 1.85 us from START to
latch at 20 MHz.

### 7.2 Codes

The table below gives the code of each of the 27 settings (v = 9A + 3B + C,
each pin as -1 at VSS, 0 at mid, +1 at VDD).

| v | A | B | C | SGN MAG3 MAG2 MAG1 MAG0 |
|---|---|---|---|---|
| -13 | VSS | VSS | VSS | 1 1 1 0 1 |
| -12 | VSS | VSS | mid | 1 1 1 0 0 |
| -11 | VSS | VSS | VDD | 1 1 0 1 1 |
| -10 | VSS | mid | VSS | 1 1 0 1 0 |
| -9 | VSS | mid | mid | 1 1 0 0 1 |
| -8 | VSS | mid | VDD | 1 1 0 0 0 |
| -7 | VSS | VDD | VSS | 1 0 1 1 1 |
| -6 | VSS | VDD | mid | 1 0 1 1 0 |
| -5 | VSS | VDD | VDD | 1 0 1 0 1 |
| -4 | mid | VSS | VSS | 1 0 1 0 0 |
| -3 | mid | VSS | mid | 1 0 0 1 1 |
| -2 | mid | VSS | VDD | 1 0 0 1 0 |
| -1 | mid | mid | VSS | 1 0 0 0 1 |
| 0 | mid | mid | mid | 0 0 0 0 0 |
| +1 | mid | mid | VDD | 0 0 0 0 1 |
| +2 | mid | VDD | VSS | 0 0 0 1 0 |
| +3 | mid | VDD | mid | 0 0 0 1 1 |
| +4 | mid | VDD | VDD | 0 0 1 0 0 |
| +5 | VDD | VSS | VSS | 0 0 1 0 1 |
| +6 | VDD | VSS | mid | 0 0 1 1 0 |
| +7 | VDD | VSS | VDD | 0 0 1 1 1 |
| +8 | VDD | mid | VSS | 0 1 0 0 0 |
| +9 | VDD | mid | mid | 0 1 0 0 1 |
| +10 | VDD | mid | VDD | 0 1 0 1 0 |
| +11 | VDD | VDD | VSS | 0 1 0 1 1 |
| +12 | VDD | VDD | mid | 0 1 1 0 0 |
| +13 | VDD | VDD | VDD | 0 1 1 0 1 |

### 7.3 Weight table

Each stage is an auto-zeroed floating-gate inverter with its array of
cap_mim_m3_1 units, as in section 6.1, whose line steps it uses; pin C has
its own buses C_L and C_H. One weighted sum of the pins does not carry
over: at 1.62 V the mid-level band moves 9A + 3B + C by 0.04 x 13 = 0.52
units of C, more than C's smallest step from mid to a rail (0.48 units), so
no threshold on that sum keeps a margin. The table decomposes: twelve
pre-stages decide small trit sums of one, two or three pins with four units
a pin, and five main stages take mostly the pre-stages' full-swing D lines.
As in the two-pin table, no main stage reads another, so every decision is
two stages deep.
The unit counts come from an integer search (`search()` in
model/weights.py, about 4 s) over small counts, which maximises the worst
ideal margin at 1.62 V over the 64 pin states (four levels a pin: 0, 0.48,
0.52, 1), holds every floating gate 50 mV inside VSS - 0.2 V and VDD + 0.2 V
by the ideal steps, and bounds each pin's units by its settling. The table
below is printed by `python3 model/weights.py` (model); a unit test checks
that the search still returns it.

| stage | decides | Ctot (units) | ballast (units) | f | ideal margin at 1.62 V (model) |
|---|---|---|---|---|---|
| B025 | B >= 0 | 15 | 10 | 4 xB - 1 | 99.4 mV |
| B075 | B = 1 | 15 | 10 | 4 xB - 3 | 99.4 mV |
| AB075 | A+B >= 0 | 15 | 6 | 4 xA + 4 xB - 3 | 90.7 mV |
| AB125 | A+B >= 1 | 15 | 6 | 4 xA + 4 xB - 5 | 90.7 mV |
| AB175 | A+B = 2 | 15 | 6 | 4 xA + 4 xB - 7 | 99.4 mV |
| AC025 | A+C >= -1 | 15 | 6 | 4 xA + 4 xC - 1 | 99.4 mV |
| AC175 | A+C = 2 | 15 | 6 | 4 xA + 4 xC - 7 | 99.4 mV |
| BC025 | B+C >= -1 | 15 | 6 | 4 xB + 4 xC - 1 | 99.4 mV |
| BC175 | B+C = 2 | 15 | 6 | 4 xB + 4 xC - 7 | 99.4 mV |
| ABC075 | A+B+C >= -1 | 17 | 4 | 4 xA + 4 xB + 4 xC - 3 | 80.0 mV |
| ABC125 | A+B+C >= 0 | 15 | 2 | 4 xA + 4 xB + 4 xC - 5 | 82.1 mV |
| ABC225 | A+B+C >= 2 | 15 | 2 | 4 xA + 4 xB + 4 xC - 9 | 90.7 mV |
| SGN | v < 0 | 22 | 0 | 4 D_B075 - 4 D_ABC125 - 4 D_AB075 - 4 D_AB125 + 4 D_BC025 + 2 | 147.3 mV |
| MAG3 | \|v\| >= 8 | 17 | 0 | 4 xA + 4 D_B075 - 4 D_AB125 - 4 D_AB175 - 1 | 87.7 mV |
| MAG2 | \|v\| in {4..7, 12, 13} | 26 | 0 | -4 D_B025 + 4 D_B075 - 4 D_ABC075 + 4 D_ABC225 + 4 D_AB075 - 4 D_AB125 + 2 | 124.6 mV |
| MAG1 | \|v\| in {2, 3, 6, 7, 10, 11} | 25 | 0 | 2 D_B025 - 2 D_B075 - 2 D_ABC075 + 2 D_ABC225 - 4 D_BC025 + 4 D_BC175 + 4 D_AC025 - 4 D_AC175 + 1 | 64.8 mV |
| MAG0 | v odd | 25 | 0 | 4 xC + 2 D_ABC075 - 4 D_ABC125 - 4 D_ABC225 + 2 D_AB075 + 2 D_AB125 + 2 D_AB175 - 2 D_BC025 - 2 D_AC025 + 1 | 59.6 mV |

Pin A carries 36 units, pin B 40 and pin C 32, 297 units in 17 stages
(model). With a pin at VDD and its buses from VSS, the residual when AZ
opens is VDD Cp / (2 pF + Cp) exp(-t_AZ / (100 kOhm (2 pF + Cp))), Cp the
pin's bus and plate load at cap high (11.2 fF a unit and 0.10 pF of buses
and samplers): 1.81 mV for pin A, 2.12 mV for B and 1.53 mV for C at
1.30 us of AZ, against 3 mV; the bound is 49 units a pin (model). The
samplers' pre-charge takes most of the kick, so the simulated residual is
lower (section 7.5).

Two other decompositions were worked through on paper and in the model,
and not simulated: resolving each pin to its own trit first, which adds a
third stage to every decision and more stages, and a parity stage for MAG0
on sums of A + B + C (124 mV ideal, but three more three-pin pre-stages put
52 units on pin B, past its bound). MAG0 sets the
worst ideal margin, 59.6 mV; widening the search's ranges (line units to 5,
main-stage pin units to 8) leaves it there.

The phase lines carry about twice the two-pin load (seventeen stages, six
samplers, five latches, 60 fF of estimated wiring each), so two ls_phase
instances drive them in parallel (bench skew3, section 7.4).

### 7.4 Results

Every row of signoff/lockstrap3.toml was run in the clean-clone CI run of
commit 4a3b6af (`signoff run signoff/lockstrap3.toml`, 2026-12-25 22:04 to
23:22 UTC, SIGNOFF PASS), every block from its schematic with the
estimated wire loads, the decode3 and margin decks at a 10 ns print step;
the CI run of commit d985518 at 5 ns gave the same figures to the digits
shown. The limits are the specification's, restated
as the mode's own rows at the same corners; each figure is the worst over
the corners run, with its corner.

| row | limit | figure (schematic) | sequencer | status |
|---|---|---|---|---|
| decode3_typ: settings right of the nine with pin C at each level, mid 0.50 VDD | >= 9 | 9 in all 3 runs (tt) | RTL by d_cosim | met |
| decode3: the same at every corner, -40/27/125 C, mid 0.48 and 0.52 VDD | >= 9 | 9 in all 54 runs | RTL by d_cosim | met |
| margin3: worst FG margin, mean - 3 sigma of 40 samples, eleven hardest states | >= 30 mV | 55.80 mV (ss_cold, MAG0) | RTL by d_cosim | met |
| margin3_stretch (gates nothing) | >= 60 mV | 55.80 mV | RTL by d_cosim | missed (stretch) |
| margin3_nominal (own): worst FG margin, 64 states, no mismatch | >= 30 mV | 56.87 mV (ss_cold, MAG0) | RTL by d_cosim | met |
| fg3_low (own): lowest FG over EV and power-down, 64 states | >= -0.2 V | -0.132 V (ss_cold, ABC075, all pins at VDD, EV) | RTL by d_cosim | met |
| fg3_high (own): highest FG less VDD, 64 states | <= 0.2 V | 0.018 V (ss_cold, ABC225, all pins at VSS, EV) | RTL by d_cosim | met |
| settle3 (own): plate bus farthest from its strap when AZ opens, every pin at VDD | <= 3 mV | 1.19 mV (ss_cold; A 1.05, B 1.19, C 0.90 mV) | RTL by d_cosim | met |
| phase3_skew (own): true against complement at VDD/2, both edges | <= 1000 ps | 148 ps (ss_cold) | RTL by d_cosim | met |
| latch3_time: START to a correct latched code, code -13 | <= 2 us | 1.8496 us (ss_cold, -40 C) | kit cells | met |
| avg3_current: START to latch, code +1 | <= 400 uA | 132.13 uA (tt) | kit cells | met |
| quiescent3: after latch, powered down, CLK running, code +13 | <= 2 uA | 0.894 uA (ff_hot) | kit cells | met |
| cells3_decode_* (own): codes right, sequencer as kit cells | 1 a run | 4 of 4 runs | kit cells | met |
| model3_agreement: model against decoder, worst margin, tt | <= 10 mV | 0.151 mV (model 62.14, decoder 62.29 mV, MAG0) | RTL by d_cosim | met |
| logic3_bench: failed checks, three-pin Verilog view, Icarus | 0 | 0 (RTL, RTL with power pins, Yosys netlist) | RTL and netlist | met |

The 64-state nominal runs give 62.29 mV at tt and 64.30 mV at ff_hot
(MAG0 both). The 40 samples of margin3 have a worst margin of mean 56.45 mV
and sigma 0.21 mV, lowest 55.93 mV; every sample's worst is MAG0's. Against
the previous CI run (commit c175013), before the phase drivers' second
output finger (section 6.5), phase3_skew fell from 353 to 148 ps, margin3
rose from 55.17 to 55.80 mV and quiescent3 fell from 0.909 to 0.894 uA.
The kit-cell rows run the codes that the sweep of section 7.6
shows worst. Two planted faults are caught: tests/faults/mag0_ab175_polarity.patch
(MAG0's array on AB175's true line in place of its complement) by
decode3_typ, 8 codes of 9 at tt with pin C at VSS and at VDD, and
tests/faults/view3_mag1_bc_swap.patch (BC025's and BC175's lines swapped in
MAG1's call of the view) by logic3_bench. The stretch miss is listed in
signoff/pending with its reason (section 7.5).

### 7.5 Margin over the 64 pin states

The plot below gives the margin of every stage at each of the 64 pin
states at ss_cold, no mismatch, from the nominal margin runs of the CI run
named in section 7.4 (`make plots`, tools/plots3.py; schematic). MAG0 is
the lowest at 56.87 mV, at several states within 0.003 mV of each other
(A B C level indices 0 3 2, 1 2 2, 2 2 2, 3 3 2: the ties of its ideal
table); MAG1 follows at 61.8 mV.

![three-pin margins](margins3.png)

The binding row margin3 runs 40 mismatch samples on eleven states only
(level indices 002 101 110 111 112 120 220 223 231 232 332): each stage's
two lowest ideal margins, and one state for each pattern of line steps at
MAG0's lowest, since states with the same steps share their mismatch. The
whole 64-state run with 40 samples is `make margin3-full`
(sweeps/margin3_full.toml, outside CI). Its run of 2026-12-25 07:05 to
08:00 UTC (commit 6dd6101, SIGNOFF PASS, 3318 s of runs on 5 cores,
schematic) gave:

| figure | value |
|---|---|
| worst margin, mean - 3 sigma of 40 samples | 55.17 mV (limit 30 mV) |
| mean, sigma of the worst margin | 56.37 mV, 0.40 mV |
| lowest sample | 54.89 mV |
| stage and states of each sample's worst | MAG0 in all 40: 3 3 2 (13), 1 3 1 (11), 1 0 1 (7), 0 0 2 (4), 2 2 2 (4), 1 2 2 (1) |
| lowest floating gate, any sample | -0.159 V (limit -0.2 V) |

Three of those six states (1 3 1, 2 2 2, 1 2 2) are not among the eleven;
each has the line steps of one that is, so the eleven-state row read the
same worst on those phase drivers: 55.17 mV in the CI run of commit
c175013, as the whole 64-state run. With the phase drivers' second output
finger the eleven-state row reads 55.80 mV (section 7.4); the 64-state run
has not been repeated since.
The stretch goal of 60 mV is not met: MAG0's ideal margin is 59.6 mV at
1.62 V before any parasitic (section 7.3), so the nominal 56.9 mV is the
most that the table allows; it is listed in signoff/pending.

### 7.6 Kit-cell code sweep

Every code was run on the kit-cell benches at the corners of their rows
(`make codes3`, tools/codes3_sweep.py, 108 runs of one code each; its table,
failures too, is doc/codes3.md). The run of 2026-12-25 06:27 to 07:20 UTC
started from commit 53426c3 with the kit-cell benches not yet committed;
ABC075's added ballast unit (doc/failures.md) reached the tree at 06:50,
during the run, so the earlier runs (latch time at ss_cold) had one unit
fewer on that gate. Every code latched right at every corner (schematic,
sequencer as kit cells, mid-level 0.50 VDD):

| figure | corner | over the 27 codes | worst code | limit |
|---|---|---|---|---|
| START to latched code | ss_cold, -40 C | 1.8495 us, every code within 0.1 ns | -13 (a tie, the lowest v taken) | 2 us |
| START to latched code | ss_cold, 125 C | 1.8494 us, every code within 0.1 ns | -13 (a tie) | 2 us |
| average supply current, START to latch | tt | 127.8 to 132.0 uA | +1 (A and B at mid, C at VDD) | 400 uA |
| supply current after latch, powered down | ff_hot | 0.835 to 0.909 uA | +13 (every pin at VDD) | 2 uA |

The CI rows latch3_time, avg3_current and quiescent3 run those worst codes,
one a run; their figures are in section 7.4. A first sweep at a 5 ns print
step lost one code at ff_hot to a kit flop's miscount in simulation
(doc/failures.md); the benches now cap the step at 1 ns.

### 7.7 Margin model on the three-pin table

The margin model (section 6.10) takes the three-pin table as it takes the
two-pin one (benches/model3.py): it reads every floating gate's
capacitances from the netlist that signoff hands the bench, runs one block
of each distinct stage circuit (B025, ABC075, SGN, MAG3, MAG2, MAG0; the
other stages take the nearest of the same kind, scaled by their gate's
capacitance) with the other stages present so that the phase lines carry
their load, and compares with the whole decoder's four sixteen-state margin
runs at tt. The CI run of section 7.4 (the model3 bench at tt, schematic,
1045 s wall with the faults' runs beside it) gave these margins, in mV (ideal: the table's, before parasitics, at
1.8 V; model: its worst mean over the 64 states; decoder: the transistors,
no mismatch):

| stage | ideal | model | model - 3 sigma | decoder |
|---|---|---|---|---|
| B025 | 110.40 | 103.30 | 102.04 | 103.20 |
| B075 | 110.40 | 102.02 | 100.75 | 102.12 |
| AB075 | 100.80 | 94.38 | 92.91 | 94.19 |
| AB125 | 100.80 | 93.04 | 91.56 | 93.22 |
| AB175 | 110.40 | 102.02 | 100.75 | 102.26 |
| AC025 | 110.40 | 103.30 | 102.04 | 103.22 |
| AC175 | 110.40 | 102.02 | 100.75 | 102.22 |
| BC025 | 110.40 | 103.30 | 102.04 | 103.21 |
| BC175 | 110.40 | 102.02 | 100.75 | 102.25 |
| ABC075 | 88.94 | 83.71 | 81.87 | 83.56 |
| ABC125 | 91.20 | 85.47 | 83.83 | 85.20 |
| ABC225 | 100.80 | 93.04 | 90.97 | 93.36 |
| SGN | 163.64 | 154.04 | 151.58 | 154.15 |
| MAG3 | 97.41 | 91.62 | 89.46 | 91.50 |
| MAG2 | 138.46 | 130.86 | 128.75 | 130.97 |
| MAG1 | 72.00 | 67.61 | 65.56 | 67.74 |
| MAG0 | 66.24 | 62.14 | 59.94 | 62.29 |

Every stage agrees within 0.31 mV. MAG0's sigma is 0.73 mV (unit mismatch
0.70 mV, noise 0.20 mV).

# Estimated wire loads

The kit's `sky130_fd_pr__cap_mim_m3_1` model is the plate capacitance and its
series resistance only; it has no capacitance to substrate. A capacitor array
that is not drawn carries estimated wire loads, plain capacitors named `cw_*`
that `tools/arrays.py` writes into its netlist (`ip/arrays/ls3_arr_<stage>.spice`
of the three-pin core); the three-pin core's routes between the blocks carry
them in `ip/ls_core3.spice`. This note is the one place where they are
explained, and it gives the line and bus loads that the leaf benches take
from the two-pin core's extraction (section 7).

## 1 Which estimates remain

No estimate remains in the two-pin decoder. The nine stages' arrays, the two
paths (`layout/ls_path.py`) and, since the core is drawn whole
(`layout/ls_core.py`), the wiring between the blocks are all drawn and
extracted: no generated array of the two-pin core carries an estimate
(`tools/arrays.py`, set `DRAWN`), the paths carry none of their own, and
`ip/ls_core.spice` carries none. The whole decoder's benches
(`signoff/lockstrap.toml`) take the core's extraction. Where a block is
simulated from its schematic, its nets hold only its devices and units; where
it is simulated extracted, Magic's capacitance stands in their place.

What still stands in for the core is the set of loads in the five leaf
benches, each of which simulates one drawn block with the rest of the
decoder around it (sampler_residual, phase_skew, latch_hold, msb_margin,
lsb_margin). Their wiring is no estimate: each includes
build/wire_loads/BENCH.inc, written from the core's extraction (section 7).
What they leave out is devices: some of the other blocks' switch and latch
gates on their lines, which section 7.1 lists.

The three-pin core (ls_core3) is not drawn and keeps its estimates (section
6). Sections 2 to 4 give the array estimate as `tools/arrays.py` computes it
for the three-pin arrays and for a stage taken out of `DRAWN`.

## 2 Figures used

The table below gives the capacitance to substrate of Magic's `sky130A.tech`
(`$PDK_ROOT/sky130A/libs.tech/magic/`), extract style ngspice, nominal variant.

| layer | area | perimeter (per um of edge) |
|---|---|---|
| metal3 | 12.37 aF/um2 | 40.99 aF/um |
| metal4 | 8.42 aF/um2 | 36.68 aF/um |

The same file's low- and high-capacitance variants give metal3 10.2 / 16.3 aF/um2
and 36.05 / 47.38 aF/um, metal4 7.28 / 10.7 aF/um2 and 32.39 / 42.40 aF/um. The
estimate uses the nominal figures at every corner; the geometry below is a
larger uncertainty than the corner spread.

## 3 Assumed geometry of an undrawn array

- Unit: capm drawn 2 x 2 um. Its bottom plate is metal3 enclosing the capm by
  0.14 um (the tech file's capm.3): 2.28 x 2.28 um, 5.20 um2, 9.12 um of edge.
- Each unit has its own metal3 plate (units of different lines sit side by
  side in a common-centroid array). Pitch 3.5 um: 2.0 um capm + 0.14 um
  enclosure + 1.34 um, the spacing of capm to unrelated metal3 that the tech
  file checks as capm.11.
- Each bottom plate reaches its line through a metal3 strap 0.3 um wide and one
  pitch (3.5 um) long.
- The FG (top plates, through via3) is a metal4 strap 0.5 um wide, one pitch
  long per unit, plus a 20 um metal4 feed from the array to the inverter's gate
  and its reset switch.
- A wire counts its area and both long edges; plate edges count in full. Fringe
  shielding between neighbouring plates is ignored, so the edge terms are an
  upper estimate.

## 4 Resulting loads

- Bottom plate, per unit: plate 5.20 x 12.37 + 9.12 x 40.99 = 438 aF; strap
  1.05 x 12.37 + 7.0 x 40.99 = 300 aF; 738 aF a unit. Each array puts
  `n x 738 aF` from each of its input lines to VSS (`cw_a_l`, `cw_d_u175`, ...).
  Every line is shared with other arrays or with its driver, so the load goes
  to VSS from that line; each array carries the part of its own units, and a
  line's total is the sum over the arrays on it (pin A: 40 units, 29.5 fF; pin
  B: 28 units, 20.7 fF). Ballast bottom plates sit on VSS, so their load is
  not written.
- FG, per array: 271.5 aF a unit (0.5 x 3.5 x 8.42 + 7.0 x 36.68) plus 1551 aF
  of feed (0.5 x 20 x 8.42 + 40 x 36.68), to VSS (`cw_fg`): 5.62 fF for a stage
  of 15 units up to 6.71 fF for MAG2 and MAG0 (19 units), 4.1 % and 3.8 % of
  the unit sum at 9.2 fF a unit. Over the array the metal4 faces the metal3 plates rather
  than the substrate; that coupling is lumped to VSS here, where it only
  attenuates the FG step (a load to an input line would add a weight).

These loads leave a block once it is drawn: its extracted netlist replaces
them. Drawn, the top plates are joined plate to plate and reach the inverter
by one riser, and the extracted wiring on a floating gate splits into the
fringe to the stage's own input lines, which scales every weight alike, and
the rest, which attenuates the step (`tools/fg_wiring.py`).

## 5 Loads between the blocks (ls_core)

Until the core was drawn, `ip/ls_core.spice` carried capacitors named `cw_`
to VSS for the routes between the blocks, from the figures of section 2 and
route lengths assumed from a floorplan of the two paths side by side, about
300 um wide:

- Plate buses A_L A_H B_L B_H: about 300 um of metal2, 0.3 um wide, 24 fF,
  taken as 30 fF a bus.
- Phase lines EN ENB RELB SMP SMPB AZ AZB EV EVB LAT LATB CP CN: about 400 um
  of metal1, 0.17 um wide, 34 fF, taken as 35 fF a line.
- D_U175, the one decision line between the paths: about 100 um of metal2,
  8 fF.
- Main-stage outputs to the latches: 5 fF each.

They left `ip/ls_core.spice` when the core was drawn (`layout/ls_core.py`);
section 7.2 compares the extracted wiring with them.

## 6 Loads of the three-pin core (ls_core3)

The three-pin mode is not drawn. Its seventeen arrays (`ip/arrays/ls3_arr_<stage>.spice`)
carry the array estimate above (bottom plates 738 aF a unit on each input
line, the FG straps and feed on `cw_fg`), and `ip/ls_core3.spice` carries the
routes between the blocks, from the same tech-file figures, for a floorplan
of the seventeen stages in two rows of about 350 um with the six samplers at
one end:

- Plate buses A_L A_H B_L B_H C_L C_H (`cw_pal` ...): about 500 um of metal2,
  0.3 um wide, through both rows: 0.3 x 500 x 17.5 aF + 1000 x 37.76 aF =
  40 fF, taken as 50 fF a bus. The weight search allows 0.10 pF a pin for
  its two buses and samplers beside its units (pin A 36, B 40, C 32); the two
  buses alone take that, so the settling residual that a bench prints at
  ss_cold, not the search's estimate, is the figure that counts.
- Phase lines EN ENB RELB SMP SMPB AZ AZB EV EVB LAT LATB CP CN (`cw_en` ...):
  about 700 um of metal1, 0.17 um wide, through both rows: 0.17 x 700 x
  25.78 aF + 1400 x 40.57 aF = 60 fF a line.
- Pre-stage lines to the main stages (`cw_d_b025` ...): about 200 um of
  metal2 each, 0.3 x 200 x 17.5 aF + 400 x 37.76 aF = 16 fF, for the 21 lines
  that a main stage reads (the three unread complements carry none).
- Main-stage outputs to the latches (`cw_qsgn` ...): 5 fF each.

The phase lines carry about twice the two-pin load (seventeen stages, six
samplers, five latches), so `ls_core3` drives them with two `ls_phase`
instances in parallel; the `skew3` bench gives the skew that results.

## 7 Leaf-bench loads from the core's extraction

### 7.1 How a load is made

The five leaf benches that stand in for the rest of the decoder around one
drawn block (sampler_residual, phase_skew, latch_hold, msb_margin,
lsb_margin) take their line and bus loads from the core's extraction, not
from the estimates of section 5. `make all` writes them: `signoff extract
signoff/core.toml ls_core` and the same command on each leaf's own
configuration give the flat extracted netlists (build/extracted/), and
`tools/wire_loads.py` writes build/wire_loads/BENCH.inc, which each bench
includes, one capacitor `cw_NET` to VSS a net. A new layout of the core
changes the include at the next build; no figure is typed into a bench.

Before, each bench's `cw_*` lines held the top-level estimate alone (35 fF a
phase line, 30 fF a bus, 16 fF on D_U175, 5 fF on a decision line), but for
sampler_residual's buses, which added both paths' extracted bus wiring as
typed figures (235, 97, 180 and 142 fF). So the margin benches carried none of
the other path's wiring on the buses, D_U175 and the phase lines, nor the
samplers' and latches' own, and phase_skew none of the paths' 25 to 82 fF on
each line.

A load is the net's wiring in the core (every extracted capacitor from that
net to any other, lumped to VSS) less the wiring that the bench's one
extracted leaf already carries on that node (each of its ports there, from
that leaf's own extraction). It is therefore the top-level tracks plus every
other block's wiring on the net: the bottom-plate parasitics of the units in
the paths, the samplers' and latches' own lines, the drivers' outputs. The
other blocks' devices and units stay in each bench as they were: the units of
the other path (`co_*`) in the margin benches, the gates and control-plate
units that phase_skew lists as devices, the arrays and inverter cores in
sampler_residual. latch_hold's decision line takes the largest of the four
main-stage outputs (qb_sgn). The script stops on a net that is not in the
core's schematic or not in its extraction (signoff names each net of the flat
extraction after the schematic net that LVS matched it to: pa_l, and
xmsb_fg_ea inside a child; a net it could not match keeps a label or a place,
and is not found), on a leaf port with no wiring, on a load below zero and on
any line of an extraction that it cannot read.

What the benches still leave out is devices, not wiring: latch_hold drives
one main stage and one latch, sampler_residual has no latch gates on LAT and
LATB and no output switches on EV and EVB, msb_margin lacks the LSB path's
switch gates on the phase lines and the fourth latch, and lsb_margin the MSB
path's switch gates and all four latches. Those gates are in no load here.

### 7.2 Each net's wiring in the core

Table 1 splits each net's wiring in the core into the leaves' own (each
leaf's extraction alone, its ports on the net, summed over its instances
there) and the rest, which is the top-level tracks and the change of the
leaves' wiring once placed; the last column is the estimate of section 5.
`python3 tools/wire_loads.py --table` prints it from the same files as the
includes, and stops on the same faults. Extracted layout: `signoff extract
signoff/core.toml ls_core` of 2026-12-25 11:20 UTC on commit 5026b10 (phase
drivers with two output fingers in every pair but the reset switches', which
keeps one), ls_phase by its own configuration at 11:20 UTC, the other leaves
at 10:48 UTC; fF.

| net | in ls_core | drivers | samplers | MSB path | LSB path | latches | rest | estimate before |
|---|---|---|---|---|---|---|---|---|
| en | 101.2 | 7.8 | - | 43.9 | 34.9 | - | 14.7 | 35 |
| enb | 139.1 | 7.4 | - | 64.1 | 51.2 | - | 16.4 | 35 |
| relb | 76.9 | 7.3 | 19.9 | - | - | - | 49.6 | 35 |
| smp | 77.1 | 7.7 | 21.6 | - | - | - | 47.8 | 35 |
| smpb | 70.7 | 7.3 | 4.9 | - | - | - | 58.4 | 35 |
| az | 72.2 | 4.5 | - | 31.4 | 25.0 | - | 11.3 | 35 |
| azb | 78.7 | 4.1 | - | 35.1 | 28.0 | - | 11.4 | 35 |
| ev | 144.0 | 7.7 | 20.2 | 40.9 | 32.6 | - | 42.6 | 35 |
| evb | 126.7 | 7.4 | 4.4 | 35.9 | 28.6 | - | 50.4 | 35 |
| lat | 51.7 | 7.7 | - | - | - | 25.5 | 18.5 | 35 |
| latb | 43.1 | 7.3 | - | - | - | 15.7 | 20.1 | 35 |
| cp | 154.1 | 7.7 | - | 82.0 | 50.9 | - | 13.5 | 35 |
| cn | 59.8 | 7.3 | - | - | 48.3 | - | 4.1 | 35 |
| pa_l | 220.9 | - | 6.8 | 134.7 | 70.2 | - | 9.2 | 30 |
| pa_h | 82.6 | - | 6.8 | - | 67.4 | - | 8.3 | 30 |
| pb_l | 169.3 | - | 6.8 | 80.1 | 69.6 | - | 12.8 | 30 |
| pb_h | 129.9 | - | 6.8 | 53.6 | 58.8 | - | 10.8 | 30 |
| d_u175 | 167.8 | - | - | 94.5 | 62.6 | - | 10.7 | 8 |
| qb_sgn | 36.5 | - | - | 7.0 | - | 4.5 | 25.0 | 5 |
| qb_mag2 | 31.3 | - | - | 7.0 | - | 4.5 | 19.8 | 5 |
| q_mag1 | 12.2 | - | - | 5.0 | - | 4.5 | 2.8 | 5 |
| q_mag0 | 31.8 | - | - | - | 5.0 | 4.5 | 22.3 | 5 |

On the four plate buses the rest is 8.3 to 12.8 fF (PA_L 9.2, PA_H 8.3,
PB_L 12.8, PB_H 10.8 fF) against the 30 fF estimated, so the top-level part
of each bus stays under 50 fF, the bound set with the floorplan (each 50 fF
more adds about 0.3 mV to the settling residual). The rest is also under the
estimate on the lines that stay near the paths (EN, ENB, AZ, AZB, CP, CN: 4.1
to 16.4 fF against 35) and on LAT and LATB (18.5 and 20.1 fF). It is over
the estimate on the lines that reach the sampler column (RELB, SMP, SMPB, EV,
EVB: 42.6 to 58.4 fF against 35), on D_U175 (10.7 against 8 fF) and on three
of the four latch inputs (QB_SGN 25.0, QB_MAG2 19.8, Q_MAG0 22.3 against
5 fF; Q_MAG1 2.8 fF).

Against the core's first drawn layout (extraction of 10:52 UTC, commit
37d789e), the rest on the sampler lines fell by 8 to 18 fF (RELB 59.5 to
49.6, SMP 55.9 to 47.8, SMPB 76.6 to 58.4 fF), with the lines under the LSB
path moved 0.9 um apart; the drivers' own wiring rose from 4.1..4.5 to
7.3..7.8 fF on every line but AZ and AZB, whose pair keeps one output finger;
the rest on the latch inputs rose by 0.7 to 1.5 fF, with the latches and the
right channel moved right. The buses' figures are unchanged.

### 7.3 Each bench's loads

Table 2 gives each bench's loads from the same extraction, as `make
wire-loads` wrote them into build/wire_loads/ (fF; `-` where the bench has no
such net).

| net | sampler_residual | phase_skew | latch_hold | msb_margin | lsb_margin |
|---|---|---|---|---|---|
| en | 101.2 | 93.5 | 101.2 | 57.4 | 66.3 |
| enb | 139.1 | 131.7 | 139.1 | 75.0 | 87.9 |
| relb | 57.0 | 69.5 | - | 76.9 | 76.9 |
| smp | 55.5 | 69.4 | - | 77.1 | 77.1 |
| smpb | 65.8 | 63.4 | - | 70.7 | 70.7 |
| az | 72.2 | 67.7 | 72.2 | 40.8 | 47.2 |
| azb | 78.7 | 74.5 | 78.7 | 43.6 | 50.7 |
| ev | 123.9 | 136.3 | 144.0 | 103.1 | 111.4 |
| evb | 122.3 | 119.3 | 126.7 | 90.8 | 98.1 |
| lat | 51.7 | 43.9 | 45.3 | 51.7 | 51.7 |
| latb | 43.1 | 35.8 | 39.2 | 43.1 | 43.1 |
| cp | 154.1 | 146.4 | - | 72.1 | 103.2 |
| cn | 59.8 | 52.5 | - | 59.8 | 11.5 |
| pa_l | 214.1 | - | - | 86.2 | 150.7 |
| pa_h | 75.8 | - | - | 82.6 | 15.1 |
| pb_l | 162.5 | - | - | 89.2 | 99.6 |
| pb_h | 123.2 | - | - | 76.4 | 71.1 |
| d_u175 | - | - | - | 73.3 | 105.1 |
| qb_sgn, qb_mag2, q_mag1 | - | - | - | 29.5, 24.3, 7.2 | - |
| q_mag0 | - | - | - | - | 26.8 |
| q (latch input) | - | - | 32.0 | - | - |

### 7.4 The benches on these loads

Each bench was run once at ss_cold on these loads (`signoff sim
signoff/LEAF.toml BENCH --corner ss_cold -j 1 --out build/signoff/wl2_BENCH`,
2026-12-25 11:27 to 11:29 UTC, commit 5026b10, each leaf extracted, the rest
of the bench schematic). The column "estimates before" is each bench's run
on the estimates it carried before (`--out build/signoff/wl_BENCH_before`,
2026-12-25 10:49 to 10:51 UTC), on the phase drivers of that time, one
output finger in every pair. Table 3 gives both.

| bench | row (limit) | estimates before | core's extraction | moved by |
|---|---|---|---|---|
| sampler_residual | residual (<= 3 mV) | 2.184 mV (pin at VDD) | 1.959 mV (pin at VDD) | -0.225 mV |
| phase_skew | phase_skew (<= 1000 ps) | 779.9 ps (SMP/SMPB, falling input), one-finger drivers | 412.4 ps (AZ/AZB, falling input) | -367.5 ps (drivers and loads) |
| latch_hold | hold (>= 4) | 4 of 4 | 4 of 4 | 0 |
| msb_margin | msb_margin (>= 30 mV) | 73.99 mV (MAG2, state 0) | 73.93 mV (MAG2, state 0) | -0.06 mV |
| lsb_margin | mag0_margin (>= 30 mV) | 73.28 mV (state 0) | 73.27 mV (state 0) | -0.01 mV |

The residual fell because the buses' top-level part came out at 8.3 to
12.8 fF against the 30 fF estimated. The margins moved by less than 0.25 mV
in every state. phase_skew's before figure is of the one-finger drivers on
the 35 fF estimates; those drivers gave 1141.6 ps (CP/CN, rising input) on
the first extraction's loads (run wl_phase_skew), past the 1000 ps limit. The
drivers now have two output fingers in every pair but AZ/AZB, whose pair
keeps one since a faster AZ edge moves the reset switch's charge split; the
worst skew is that pair's, 412.4 ps at the falling input, with CP/CN next at
394.9 ps at the falling input.

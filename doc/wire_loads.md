# Estimated wire loads

The kit's `sky130_fd_pr__cap_mim_m3_1` model is the plate capacitance and its
series resistance only; it has no capacitance to substrate. A capacitor array
that is not drawn yet carries estimated wire loads, plain capacitors named
`cw_*` that `tools/arrays.py` writes into `ip/arrays/ls_arr_<stage>.spice`;
the routes between the blocks carry them in `ip/ls_core.spice`. This note is
the one place where they are explained.

## Which estimates remain

Every stage is now drawn: the LSB path (U075, U125, U175, MAG0) and the MSB
path (EA, U025, SGN, MAG2, MAG1) are laid out by `layout/ls_path.py`, so no
generated array carries an estimate (`tools/arrays.py`, set `DRAWN`), and the
two paths carry none of their own. Where a path is simulated from its
schematic, its floating gates and decision lines therefore hold only the
units and the devices; where it is simulated extracted, Magic's capacitance
stands in their place. The estimates that remain are the top-level wiring
between the blocks in `ip/ls_core.spice` (last section).

The sections below give the array estimate as `tools/arrays.py` still
computes it for a stage taken out of `DRAWN`.

## Figures used

Capacitance to substrate, Magic's `sky130A.tech` (`$PDK_ROOT/sky130A/libs.tech/magic/`),
extract style ngspice, nominal variant:

| layer | area | perimeter (per um of edge) |
|---|---|---|
| metal3 | 12.37 aF/um2 | 40.99 aF/um |
| metal4 | 8.42 aF/um2 | 36.68 aF/um |

The same file's low- and high-capacitance variants give metal3 10.2 / 16.3 aF/um2
and 36.05 / 47.38 aF/um, metal4 7.28 / 10.7 aF/um2 and 32.39 / 42.40 aF/um. The
estimate uses the nominal figures at every corner; the geometry below is a
larger uncertainty than the corner spread.

## Assumed geometry of an undrawn array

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

## Resulting loads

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
them (lockstrap architecture, section 8). Drawn, the top plates are joined
plate to plate and reach the inverter by one riser, and the extracted wiring
on a floating gate splits into the fringe to the stage's own input lines,
which scales every weight alike, and the rest, which attenuates the step
(`tools/fg_wiring.py`).

## Loads between the blocks (ls_core)

Capacitors named `cw_` to VSS in ip/ls_core.spice, from the same tech-file
figures, for routes whose lengths are assumed from a floorplan of the two
paths side by side, about 300 um wide:

- Plate buses A_L A_H B_L B_H (`cw_pal` ...): about 300 um of metal2, 0.3 um
  wide, from the samplers across the arrays: 0.3 x 300 x 17.5 aF + 600 x
  37.76 aF = 24 fF, taken as 30 fF a bus. The bottom plates on each bus are
  in the paths.
- Phase lines EN ENB RELB SMP SMPB AZ AZB EV EVB LAT LATB CP CN (`cw_en` ...):
  about 400 um of metal1, 0.17 um wide, across the nine stages: 0.17 x 400 x
  25.78 aF + 800 x 40.57 aF = 34 fF, taken as 35 fF a line.
- D_U175 (`cw_d175`), the one decision line between the paths: about 100 um
  of metal2, 8 fF. The other decision lines (D_EA, DB_U025 in the MSB path;
  D_U075, DB_U125 in the LSB path) lie inside a drawn path.
- Main-stage outputs to the latches (`cw_qsgn` ...): 5 fF each.

## Loads of the three-pin core (ls_core3)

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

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
 CLK RST_N START --> ls_seq (rtl/ls_seq.sv, as sky130_fd_sc_hd cells) --> ls_phase (switch drivers) --> every switch gate, VALID
```

Each stage is ls_fginv_pre or ls_fginv_main with its array ls_arr_STAGE
(ip/arrays/, generated from the weight table in model/weights.py by
tools/arrays.py). doc/design_review.rst holds the review of the plan and
the fixes that came of it.

| block | file | what it is |
|---|---|---|
| ls_sampler | ip/ls_sampler.spice | lvt transmission gate pin to plate bus, return switch to the bus's rail, idle clamp |
| ls_fginv_core | ip/ls_fginv_core.spice | lvt long-channel inverter, reset TG, power gating, idle clamp: shared by every stage |
| ls_fginv_pre, ls_fginv_main | ip/ls_fginv_pre.spice, ip/ls_fginv_main.spice | the core with its gated outputs (D, DB or Q, QB) |
| ls_arr_STAGE | ip/arrays/*.spice | one cap_mim_m3_1 2x2 um a unit, generated |
| ls_latch | ip/ls_latch.spice | static latch, loaded only while LAT, holds the code through power-down |
| ls_phase | ip/ls_phase.spice | matched true/complement drivers of every phase line |
| ls_lsb_path | ip/ls_lsb_path.spice | MAG0 with U075, U125, U175: the finest decision (78 mV ideal) |
| ls_core, lockstrap | ip/ls_core.spice, ip/lockstrap.spice | the decoder; lockstrap adds the sequencer's kit-cell netlist |
| ls_seq | rtl/ls_seq.sv | sequencer: one decode per rising edge of START, VALID, clock gated in idle |

Ports of lockstrap: VDD VSS PA PB CLK (20 MHz) RST_N START SGN MAG2 MAG1 MAG0
VALID. A rising edge of START starts one decode; edges during a decode are
ignored, and START may stay high. VALID falls when a START edge is accepted
and rises once the new code is latched and the decoder is powered down; the
code holds until the next decode latches.

## Results

Every row of the whole decoder was run twice on the same tree (commit
c306e32): with the LSB path's extracted layout, as signed off (`signoff run
signoff/lockstrap.toml`, 2026-12-24 16:03 UTC, SIGNOFF OPEN: every row built
is met; the open items are in signoff/pending), and with every block's
schematic (`signoff sim signoff/lockstrap.toml decode margin timing current
quiescent stability startup injection --schematic`, 16:40 UTC). Outside the
LSB path both runs simulate the schematic, with its estimated wire loads.
Each figure is the worst over the corners run, with its corner: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_hot (ff, 1.98 V,
125 C, res and cap low). The decode and margin benches run the RTL sequencer
by d_cosim; latch_time, avg_current and quiescent run it as kit cells.

| row | limit | schematic | LSB path extracted | status |
|---|---|---|---|---|
| decode_typ: codes right of nine, mid 0.50 VDD | >= 9 | 9 (tt) | 9 (tt) | met |
| decode: codes right of nine, -40/27/125 C, mid 0.48 and 0.52 VDD | >= 9 | 9 in all 18 runs | 9 in all 18 runs | met |
| margin: worst FG margin, mean - 3 sigma of 40 samples | >= 30 mV | 73.6 mV (ss_cold, MAG2) | 68.6 mV (ss_cold, MAG0) | met |
| margin_stretch (gates nothing) | >= 60 mV | 73.6 mV | 68.6 mV | met |
| latch_time, latch_time_codes (own): START to a correct latched code | <= 2 us | 1.850 us (ss_cold, -40 C) | 1.850 us (ss_cold, -40 C) | met |
| avg_current, avg_current_codes (own): START to latch | <= 400 uA | 72.3 uA (tt) | 72.9 uA (tt) | met |
| quiescent, quiescent_codes (own): after latch, CLK running | <= 2 uA | 0.860 uA (ff_hot) | 0.859 uA (ff_hot) | met |
| az_stability: AZ loop phase margin, worst stage | >= 45 deg | 90.0 deg (ss_cold) | 90.0 deg (ss_cold) | met |
| az_startup: AZ from either rail to 1 mV | <= 300 ns | 41.0 ns (ss_cold) | 41.0 ns (ss_cold) | met |
| model_agreement | <= 10 mV | - | - | open: model not written yet |
| logic_bench, logic_reset | 0 | - | - | open: bench not written yet |
| flow_setup, flow_hold, flow_drc | >= 0 ns, 0 | - | - | open: flow script not written yet |
| fg_low (own): lowest FG over EV and power-down | >= -0.2 V | -0.005 V (ss_cold) | -0.004 V (ss_cold) | met |
| fg_high (own): highest FG less VDD | <= 0.2 V | -0.165 V (ss_cold) | -0.199 V (ss_cold) | met |
| valid_clear (own): VALID low after each later START | >= 8 | 8 in all 18 runs | 8 in all 18 runs | met |
| cells_decode_* (own): codes right, sequencer as kit cells | 3 a run | 9 of 9 at tt and at ff_hot | 9 of 9 at tt and at ff_hot | met |
| az_injection (own): FG step when AZ opens | <= 1 mV | 0.79 mV (tt) | 0.84 mV (tt) | met |

az_stability and az_startup are stage benches, one stage with its own
array; they simulate schematics in both runs, which is why their columns
agree. The kit-cell benches run three codes a run, pin A at one level; the
locked rows run one level, and the rows marked own run the other two under
the same limit.

The LSB path alone (`signoff run signoff/lsb_path.toml`, 2026-12-24 16:04
UTC): SIGNOFF PASS. Its layout is drawn by layout/ls_lsb_path.py, 8637 um2.
It has zero DRC errors in KLayout's and Magic's decks, and LVS matches. Row
mag0_margin, MAG0's margin on its three hardest pin states, is met on the
extracted layout: worst 70.7 mV at ss_cold against 30 mV. The extracted
wiring on each floating gate is 21.6 fF (U075, U125, U175) and 28.3 fF
(MAG0), against the 5.6 and 6.7 fF that the schematic's estimate carried
(datasheet, section 6.8).

Two planted faults are in place. tests/faults/mag1_ea_polarity.patch puts
MAG1's array on EA's complement line, and turns decode_typ from met to
missed. tests/faults/lsb_via2_slip.patch lands the via of each array's
centre unit on the neighbouring bus, and is caught by LVS. Open items:
signoff/pending.

## Two commands

On a fresh machine of this kind (Debian with the SKY130 kit under $PDK_ROOT,
ngspice, Yosys, Icarus and signoff on PATH):

    make decode     # the main job: the nine codes decoded at typical, printed as a table
    make test       # unit tests, then signoff run on each configuration in signoff/

`.ci/run` installs what the project uses and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines
(`signoff help`). It runs the project's benches at the corners of the locked
limits (tt; ss_cold: ss, 1.62 V, -40 C, res and cap high; ff_hot: ff, 1.98 V,
125 C, res and cap low), with 40 fixed-seed mismatch samples for the margin,
and judges every row. Its last line is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that all that failed stands in
signoff/pending, the list of open items, which CI prints.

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

The whole of CI (`.ci/run` in a fresh clone with an empty HOME, 8 cores) took
1302 s (22 min) on 2026-12-24 on the tree as committed. The figures are the
ones in the table above. Each kit-cell bench now runs three codes a run, so
the nine codes run in parallel; before that, one clean-clone run took 3116 s.
The wall time varies from machine to machine. On a machine with 2 cores,
expect about four times as long.

## Documents

- doc/design_review.rst: the review of the plan, a row for each finding.
- doc/failures.md: design failures met, with cause and fix.
- doc/wire_loads.md: how the estimated wire loads on the schematic were estimated.
- doc/crossings.md: the short benches at the crossing corners (`make crossings`).
- doc/ls_lsb_path.png: the drawn LSB path (`make png`).
- doc/gmid_ss_cold.csv, doc/gmid_ss_cold.png: gm/ID of the lvt devices at ss_cold (tools/gmid/).

# lockstrap datasheet

Configuration-pin decoder, SKY130, 1.62 to 1.98 V, -40 to 125 C. Two
three-level strap pins in, a latched sign-magnitude code of v = 3A + B out.
Every figure below says where it comes from; "schematic" figures include the
estimated wire loads of doc/wire_loads.md and the junction areas of every
device, not a drawn layout.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62..1.98 V |
| PA, PB | analog in | strap: ground, mid-supply (0.48..0.52 VDD, a divider on the same supply) or supply; up to 100 kOhm source and 2 pF; PA is the weight-3 trit |
| CLK | in | 20 MHz bench clock; in idle it reaches only one kit clock gate |
| RST_N | in | asynchronous reset, active low: sequencer idle, VALID low |
| START | in | a rising edge starts one decode; edges during a decode are ignored; may be held high |
| SGN MAG2 MAG1 MAG0 | out | code, sign-magnitude of v: -4 1100, -3 1011, -2 1010, -1 1001, 0 0000, +1 0001, +2 0010, +3 0011, +4 0100; held through power-down until the next decode latches |
| VALID | out | falls when a START edge is accepted; rises once the code is latched and the decoder is powered down |

## Operation

A decode takes 41 gated clock cycles after the wake (at most one cycle after
START): EN (inverters powered), REL (buses released from VSS), SMP with AZ
for 26 cycles (each floating gate sits at its own inverter's trip point while
the pin-side plates sit on the pins), AZ off, SMP off, EV (buses to their
rails, control plates step, pre-stages decide) for 4 cycles, LAT for 2
cycles, AZ on, EV off, REL off, EN off, VALID. Start to latch is 37 cycles
at the most, 1.85 us.

## Specification table

All figures are from the schematic (estimated wire loads and junction areas,
no drawn layout yet), made by `signoff run signoff/lockstrap.toml` on
2026-12-24 at 05:05 UTC (SIGNOFF OPEN: every row built is met, the open items
are the rows whose parts come later; 24 min 47 s on 8 cores). Corners: tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_hot (ff,
1.98 V, 125 C, res and cap low).

| row | limit | figure | where (worst) | over the corners run | netlist | status |
|---|---|---|---|---|---|---|
| decode_typ: codes right of nine, mid 0.50 VDD | >= 9 | 9 | tt | 9 | schematic, RTL sequencer by d_cosim | met |
| decode: codes right of nine, -40/27/125 C, mid 0.48 and 0.52 VDD | >= 9 | 9 | every corner | 9 in all 18 runs | schematic, RTL sequencer by d_cosim | met |
| margin: worst FG margin, mean - 3 sigma of 40 samples | >= 30 mV | 72.3 mV | ss_cold | mean 73.8 mV, sigma 0.5 mV (stage MAG0) | schematic, RTL sequencer by d_cosim | met |
| margin_stretch (gates nothing) | >= 60 mV | 72.3 mV | ss_cold | as above | schematic | met |
| latch_time: START to a correct latched code | <= 2 us | 1.850 us | ss_cold, -40 C | 1.849 us at 125 C | schematic, sequencer as kit cells | met |
| avg_current: START to latch, worst of nine codes | <= 400 uA | 70.8 uA | tt | 68.9..70.8 uA over the codes | schematic, sequencer as kit cells | met |
| quiescent: after latch, worst of nine codes, CLK running | <= 2 uA | 0.861 uA | ff_hot (both straps at VDD) | 0.832..0.861 uA over the codes | schematic, sequencer as kit cells | met |
| az_stability: AZ loop phase margin, worst stage | >= 45 deg | 88.6 deg | ss_cold (EA) | 89.3 tt, 89.9 ff_hot | schematic | met |
| az_startup: AZ from either rail to 1 mV | <= 300 ns | 40.7 ns | ss_cold (MAG0 from VSS) | 19.3 tt, 12.8 ff_hot | schematic | met |
| model_agreement | <= 10 mV | - | - | - | model not written yet | open |
| logic_bench, logic_reset | 0 | - | - | - | bench not written yet | open |
| flow_setup, flow_hold, flow_drc | >= 0 ns, 0 | - | - | - | flow script not written yet | open |
| fg_low (own): lowest FG over EV and power-down | >= -0.2 V | -0.128 V | ss_cold | -0.124 tt, -0.101 ff_hot | schematic | met |
| fg_high (own): highest FG less VDD | <= 0.2 V | -0.013 V | ss_cold | -0.026 tt, -0.034 ff_hot | schematic | met |
| valid_clear (own): VALID low after each later START | >= 8 | 8 | every corner | 8 in all 18 runs | schematic, RTL sequencer by d_cosim | met |

The planted fault (tests/faults/mag1_ea_polarity.patch: MAG1's array on EA's
complement line) turns decode_typ from met to missed in signoff's faults
check. Open items: signoff/pending.

## Idle current budget (ff_hot: ff, 1.98 V, 125 C, CLK running, START high)

From the quiescent bench of the run above (schematic, sequencer as kit
cells), and from the sequencer alone (tests/seq/ls_seq_iq_ff.spice, kit
cells, CLK running, START held high after one decode). The split is the
difference of those runs, not a separate measurement of each block.

| part | current | source |
|---|---|---|
| sequencer: 60 kit cells, only the clock gate clocked | 0.279 uA | sequencer alone |
| analog core: phase drivers, latches, gated inverters, samplers, clamps | 0.553 uA | quiescent bench, straps at ground, less the sequencer |
| straps at VDD leaking through the off samplers into the buses held at VSS | 0.029 uA (both pins) | quiescent bench, straps at VDD less straps at ground |
| total, worst code | 0.861 uA | quiescent bench (limit 2 uA) |

## Curves

![one decode](decode_fg.png)

One decode at tt of the LSB path (pin A at VDD, pin B at 0.48 VDD: v = +3),
from the margin bench's run (schematic; `python3 tools/plots.py`): U075 and
U125 decide 1 (their floating gates fall), U175 decides 0 (its gate rises),
and MAG0 decides odd.

![margins](margins.png)

Worst margin of each stage over the sixteen pin states at ss_cold, schematic
without mismatch, against the ideal margin of the weight table at 1.62 V
(model).

![gm/ID](gmid_ss_cold.png)

gm/ID of the lvt devices at ss_cold (tools/gmid/), from which the inverter
core was sized.

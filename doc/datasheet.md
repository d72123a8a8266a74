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

SPEC_TABLE

## Idle current budget (ff_hot: ff, 1.98 V, 125 C, CLK running, START high)

IDLE_BUDGET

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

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
Fix: the p side of the reset TG is a standard pfet_01v8 at 0.42/0.5 um (10 pA
there). Its n side stays lvt and conducts alone in every state at ss_cold,
since FG or OUT is always low enough (review finding R2 asks for an lvt
switch; the n side is it).

## Charge injection when AZ opens is over its budget (open)
Seen: a block run put the step of a floating gate at AZ opening at -2.2 mV
(tt), -1.3 mV (ss_cold), -2.1 mV (ff_hot) on U075's nine units, about half
that on MAG0; the architecture budgets 1 mV (section 6).
Cause: the reset TG's halves no longer match (lvt n, standard p), so their
channel charges no longer cancel.
Fix: none yet. It is inside the margin that the margin bench measures (the
trip point is read before AZ opens); dummy switches or another edge order of
AZ and AZB are the candidates.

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

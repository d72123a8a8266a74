Design review of lockstrap
==========================

Findings R1 to R8 come from the design review of the plan (lockstrap
architecture), held before design work, in which each reading had only the
specification and the plan; they were folded into the plan. Cases 1 to 5 come
from a second reading of the plan, in which nothing was simulated; each was
then run or built here as the table says. Items F1 to F5 come from a review
of the first circuit, made on its netlists, benches and CI run; rows X1
onwards are the crossing corners where a figure missed or came within its
design headroom in a crossing run (doc/crossings.md); rows P1 onwards are
changes to the plan made while building the model, the sequencer's checks
and its flow. Rows C1 to C4 are the repairs that a review of the signed-off
release asked for; rows D1 to D5 are the findings of the review of the plans
for the drawn decoder and the three-pin mode (D1 and D2 bear on the
three-pin mode, judged by ``signoff run signoff/lockstrap3.toml`` on the
schematic); rows L1 onwards were met while drawing the blocks; rows M1 to
M7 are the findings of the review of the plan for the core drawn whole and
the macro, row M8 a later reading of their documents.
This table keeps, for each, the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. Figures are from the
schematic and name their run; the sign-off run is ``signoff run
signoff/lockstrap.toml`` (its table is in the README).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Idle at ff, 1.98 V, 125 C with CLK running: every flop of the
       sequencer clocked, about 0.49 uA a flop, 6.4 uA for 13 flops against
       2 uA.
     - fatal
     - A START edge sets a run flag (req xor ack) asynchronously; only the
       kit clock gate sky130_fd_sc_hd__dlclkp_1 sees CLK in idle. The
       sequencer has 13 flops, not the planned 8: each of the six phase
       outputs is its own flop (registered, glitch-free), the 26-cycle AZ
       wait needs a 5-bit count while the outputs stand still, and the
       one-decode-per-edge handshake needs req and ack. None is clocked in
       idle; the sequencer alone idles at 279 nA at ff_hot with CLK running
       (tests/seq/ls_seq_iq_ff.spice).
     - row quiescent (ff_hot, CLK running, START held high, sequencer as kit
       cells)
   * - R2
     - ss, 1.62 V, -40 C: a standard-Vt long-channel inverter sits below
       threshold at its trip point; auto-zero too slow, standard reset switch
       off.
     - serious
     - Inverter core nfet_01v8_lvt and pfet_01v8_lvt 0.42/0.5 um, sized from
       gm/ID tables simulated at ss_cold (doc/gmid_ss_cold.csv, .png, made by
       tools/gmid/). The reset TG's n side is lvt; its p side is a standard
       pfet, since an lvt one leaks into FG at ff_hot (doc/failures.md).
     - rows az_startup and az_stability at every corner
   * - R3
     - Code +4 at tt: stages whose pins only fall swing their FG below VSS
       with a low trip point.
     - minor
     - Trip near 0.44 VDD with the lvt pair; ballast units to VSS as planned
       (U025 4, U175 3, SGN 1, EA 1).
     - rows fg_low and fg_high (margin bench, every corner)
   * - R4
     - Power-down after code +4: buses return to VSS under floating gates,
       FG to about -0.8 V.
     - serious
     - Idle: AZ closed and the inverter output clamped to VSS. End of a
       decode: LAT off, AZ on, EV off, buses to VSS, EN off, each on its own
       edge.
     - rows fg_low and fg_high, over EV and power-down
   * - R5
     - tt, MAG0 at A+B = +-1: the switching output pulls FG back by about
       7.6 mV; the model had no such term.
     - serious
     - Budgeted; L = 0.5 um, which block runs found better than longer L at
       a fixed width (1.5 mV rising, 1.4 mV falling at ss_cold, 2.4 and
       1.9 mV at tt on U075's nine-unit array). The margin model takes the
       pull-back from its own block runs at the corner it models, apart from
       the EV coupling and device loading, which it counts in the FG's
       capacitance: -1.07 mV rising and +0.70 mV falling on U075 at tt (15
       units, extracted), and agrees with the whole decoder within 1.3 mV.
     - row model_agreement (model bench, tt)
   * - R6
     - ss_cold at cap high: the pin's kick from a VSS-held bus settles in
       about 1.3 us; REL and SMP on one edge would drain the pin.
     - minor
     - AZ 26 cycles; REL one cycle before SMP; the sampler adds about 3 ns
       to the pin's own 100 kOhm time constant.
     - rows margin and latch_time
   * - R7
     - ss_cold, mid 0.52 VDD: the sampler's lvt devices have 30 to 40 mV of
       overdrive.
     - serious
     - Sampler TG of nfet_01v8_lvt 4/0.5 and pfet_01v8_lvt 2/2: about
       5 kOhm at 0.52 VDD at ss_cold (operating-point run), Ron * Cbus near
       3 ns against the 30 ns budget.
     - row decode at ss_cold with mid 0.52
   * - R8
     - CPU: about 850 whole-decoder decodes a CI run at 30 to 60 s each.
     - serious
     - Measured 28 s a decode at tt with the sequencer as kit cells. The
       plan's fallbacks, in order: sixteen decodes a run, only floating gates
       and phases saved, KLU; then the RTL sequencer by d_cosim in the decode
       and margin benches (4.2 s a decode).
     - ``make cpu``; CI wall time in the README
   * - 1
     - An asynchronous START can give the clock gate a runt first pulse;
       some flops take it and others miss it, so EN stays off while the
       counter runs and a wrong code is latched with VALID.
     - serious
     - Fixed another way than suggested: on the first gated edge after wake
       only the wake flop (en) can change; every other flop has D = Q until
       en is set, so a runt pulse either sets en or changes nothing, and a
       metastable en has a whole clock period to resolve before any flop
       reads it. No synchroniser, no extra cycles.
     - row logic_bench: benches/logic/tb_lockstrap.sv (a forced 2 ns pulse
       on the gated clock in idle changes only en, and the decode that
       follows is right), on the RTL and on the Yosys netlist
   * - 2
     - No bench checks that the code survives power-down, or that a decode
       overwrites an earlier code; a weak latch may pass from a lucky start.
     - serious
     - The decode bench runs its nine decodes back to back in one transient,
       in an order with two complementary pairs (1100/0011, 1011/0100), so
       every latch flips both ways, and reads each code after EN is off and
       VALID is on, just before the next START.
     - row decode at every corner (and decode_typ)
   * - 3
     - START held high (a power-good signal) keeps run set: decodes repeat or
       every flop stays clocked, far over 2 uA.
     - serious
     - One decode per rising edge of START: the edge toggles a request flop
       (D = not ack), run = req xor ack, ack := req at the end; edges during a
       decode are ignored. Stated at the port of lockstrap and ls_seq.
     - row quiescent (START held high through the idle window);
       row logic_bench
   * - 4
     - VALID is never cleared, so a second decode shows the old code as
       valid, and then changing bits with VALID high.
     - serious
     - VALID = seen and not run: it falls as soon as a START edge is
       accepted and rises only after the new code is latched and EN is off.
     - row valid_clear (decode bench, every corner); row logic_bench
   * - 5
     - The quiescent figure leaves out leakage from a strap through an off
       sampler into a bus held at VSS.
     - serious
     - iq_ua adds the current that a strap at VDD or mid-level delivers into
       its pin to the VDD source's; the sampler's lvt pfet is 2 um long
       (about 10 nA a sampler at ff_hot), a line of its own in the idle
       budget of the README.
     - row quiescent
   * - F1
     - Source files opened with long summaries of ports, timing and steps;
       reasoning paragraphs sat in the netlists; the reset switch, inverter
       and power gating were written twice, in ls_fginv_pre and
       ls_fginv_main.
     - minor
     - One ruled banner a file, label comments, the reasoning moved into the
       datasheet's design section and doc/failures.md; the shared devices are
       one subcircuit, ip/ls_fginv_core.spice, used by both stages.
     - every row (both stage kinds simulate the one core); the files
       themselves
   * - F2
     - The sequencer as kit cells was seen decoding only at ss_cold (timing
       bench); the current and quiescent benches read no code.
     - serious
     - The current (tt) and quiescent (ff_hot) benches read each latched code
       and print how many are right; three codes a run, pin A at one level.
     - rows cells_decode_tt, cells_decode_tt_codes, cells_decode_ff_hot,
       cells_decode_ff_hot_codes (9 of 9 at each corner)
   * - F3
     - A clean-clone CI run took over 50 minutes against the 30 minutes
       aimed at: nine kit-cell decodes ran serially on one core each.
     - serious
     - Each kit-cell bench runs three codes a run, the runs in parallel, each
       transient stopping shortly after its figure is known (2.03 us for
       current and timing, 3.0 us for quiescent); no check was cut.
     - CI wall time in the README (1302 s on 8 cores before the put-back)
   * - F4
     - The floating gate steps by 1.3 to 2.2 mV when AZ opens, against the
       plan's 1 mV budget.
     - serious
     - Six attempts (doc/failures.md). Kept: the reset switch's p side at
       0.84/0.5 um, and every stage at 15 units or more, so that no gate is
       small against the switch's charge. Worst step 0.84 mV at tt with the
       LSB path extracted.
     - row az_injection (tt, ss_cold, ff_hot)
   * - F5
     - fg_low sat at -0.128 V at ss_cold against its -0.2 V bound and
       fg_high 13 mV under VDD; skewed process and temperature move both.
     - serious
     - Ballast units so that no stage's gate moves by more than 7 units in
       15 from its trip point, before or after its pre-stages decide
       (weight table in the datasheet, section 6.1).
     - rows fg_low and fg_high at every corner; the margin bench at every
       crossing (doc/crossings.md, 50 mV headroom marked)
   * - X1
     - First crossing run (schematic, 2026-12-24, before the ballast of
       F5): lowest floating gate -0.258 V at sf_cold and -0.201 V at ff_cold
       (U075, both pins at VDD, EV), past the -0.2 V bound; ss_cold -0.160 V,
       inside the bound but not by 50 mV.
     - serious
     - The ballast of F5. The crossing run on the final tree (LSB path
       extracted, 16:25 to 16:38 UTC) meets every row at every crossing;
       lowest gate -0.106 V (SGN, sf_cold), highest 0.108 V under VDD
       (U175, fs_cold).
     - ``make crossings`` (doc/crossings.md; with every leaf drawn, over 24
       corners, 2026-12-25 01:19 UTC: lowest -0.104 V, SGN, sf, 1.98 V,
       -40 C; the 50 mV headroom is a stretch row there); rows fg_low and
       fg_high at the three sign-off corners
   * - P1
     - The plan sets the sequencer at 8 flops for idle current; it has 13.
       With registered phase outputs it cannot have fewer than 12: six
       phase flops, five count bits for the 26 AZ cycles in which no phase
       moves, and one flop clocked by START, since no clock runs in idle.
     - minor
     - Kept at 13 (the 13th, ack, ends the run in the clock's domain without
       an asynchronous clear). The idle current the 8 was set for is met:
       none is clocked in idle. The plan now gives the sequencer its 13
       flops, none clocked in idle (lockstrap architecture, sections 4 and
       6), so it is no longer an open item.
     - row quiescent (0.859 uA at ff_hot against 2 uA); the sequencer alone
       idles at 279 nA (tests/seq/ls_seq_iq_ff.spice)
   * - P2
     - Under USE_POWER_PINS the kit's clock gate model takes VPWR and VGND;
       rtl/ls_seq.sv left them unconnected, and the Verilog view's bench
       gave 539 failed checks (clock edges in idle, a decode with no START).
     - serious
     - ls_seq has VPWR and VGND ports under USE_POWER_PINS, passed to the
       clock gate; without the define the module and its netlist are as
       before.
     - row logic_bench (the bench runs the RTL with and without power pins
       and the Yosys netlist)
   * - P3
     - The flow's slow corner: at 1.60 V the ss cells are slower at -40 C
       than at 100 C (21.94 against 22.28 ns of setup slack on one routed
       sequencer), and the decoder runs down to -40 C.
     - minor
     - Slow view ss_n40C_1v60, fast view ff_n40C_1v95 (ff at -40 C also
       gave less hold slack than at 100 C).
     - rows flow_setup and flow_hold
   * - P4
     - The model's noise term: the inverter's noise at the floating gate has
       no periodic analysis in ngspice.
     - minor
     - An estimate from .noise over 398 kHz to 10 GHz, added to kT/C (which
       counts the switch twice, so it leans high): 0.22 mV of the 0.64 mV
       sigma on MAG0 at tt.
     - row model_agreement (the model's nominal worst against the decoder's)
   * - C1
     - The crossings were judged by the project: tools/crossings.py (567
       lines, 331 more in tests) read the configurations, decided which rows
       were met and wrote the verdicts, a judge of what signoff checks.
     - serious
     - crossings/crossings.toml is a configuration that signoff judges
       whole: 24 corners (tt, ss, ff, sf and fs at 1.62 and 1.98 V and at
       -40 and 125 C, and four corners of passives against transistors),
       rows of its own at the sign-off limits without mismatch (decode,
       valid_clear, the nominal margin, fg_low, fg_high, az_stability,
       az_startup) and the 50 mV floating-gate headroom as stretch rows.
       ``make crossings`` runs it and copies signoff's table into
       doc/crossings.md (tools/crossings_doc.sh). The judging code and its
       tests are gone.
     - ``make crossings`` (doc/crossings.md names its run)
   * - C2
     - tools/seq2spice.py tokenised and parsed Verilog by hand (303 lines).
     - minor
     - Yosys writes the netlist as JSON in the same run as the Verilog,
       with its internal nets numbered; seq2spice reads it with Python's
       json module and keeps the kit pin order and the checks for an
       unknown cell or pin (147 lines). Its SPICE holds the same 60
       instances, cells and ports as before, with the 65 nets mapped one to
       one.
     - tests/test_seq.py (known-answer JSON, garbled and unknown inputs);
       every kit-cell bench of lockstrap.toml
   * - C3
     - signoff/pending held the project's own row seq_flops though the
       plan had been changed to 13 flops.
     - minor
     - Row removed (P1).
     - row quiescent
   * - C4
     - benches/margin.sp opened with twelve lines of steps and timing in
       place of the ruled banner.
     - minor
     - Banner and labelled sections; the description is in the
       datasheet's bench section.
     - reading
   * - D1
     - CI time: the two-pin CI takes about 15 min on 8 cores; the three-pin
       rows as first planned (27 codes with kit cells at two temperatures,
       486 decodes for decode3, a 64-state margin with mismatch) add an
       estimated 38 min, and four new drawn-block configurations more:
       about 55 min against the 30 min aim.
     - serious
     - One three-pin decode timed first (``make cpu``, ss_cold): 73.0 s
       with the sequencer as kit cells, 5.5 s by d_cosim. decode3 runs nine
       decodes a run by d_cosim at a 5 ns print step (52 s a run at
       ss_cold, 54 runs and three at tt); the nominal margin runs sixteen
       states a run (four runs a corner); the 40 mismatch samples run the
       eleven hardest states (55 s a sample) and the full 64-state run is
       ``make margin3-full``, outside CI; the kit-cell rows run one code a
       run, the codes that the 27-code sweep (``make codes3``,
       doc/codes3.md) shows worst. Budgets in core-seconds are in the
       README, section Benches and CPU. The whole CI then took 2795 s on
       8 cores (commit c175013), over the 30 min aim: lockstrap.toml
       1134 s and lockstrap3.toml 1484 s take nearly all of it, decode3's
       57 runs and margin3's 40 samples the most of the latter.
     - CI wall time with core count in the README
   * - D2
     - Three-pin pin load: a pin at VDD kicks its VSS-held buses; 60 to 90
       units a pin would leave 4.5 to 10 mV at AZ opening, against a 3 mV
       budget, and a longer AZ breaks the 2 us latch.
     - serious
     - The weight search bounds each pin's units by that residual (at most
       49 units at 1.30 us, cap high) and takes the fewest pin units among
       equal margins: pin A 36, B 40, C 32 units, residuals 1.81, 2.12 and
       1.53 mV by the formula (model). Twelve pre-stages read one, two or
       three pins with four units a pin; the main stages read only their
       lines, but for four units of A on MAG3 and of C on MAG0. The
       samplers' pre-charge takes most of the kick: 1.19 mV at ss_cold,
       every pin at VDD (row settle3, schematic).
     - the search's printed residuals (``python3 model/weights.py``); row
       settle3 of signoff/lockstrap3.toml
   * - D3
     - The planned sampler row read about a third of the worst residual
       (0.52 VDD on one bus, read when SMP opens). Read as the review asks,
       pin at VDD on both buses from one source, at AZ opening: 4.9 mV at
       ss_cold on the release. Run again here, that figure was read while
       AZ fell, when the reset switches' step reaches the buses (1.0 to
       1.4 mV, gone in a few ns); before the edge the release gave
       3.65 mV. Drawn, pin A's buses carry about 0.8 pF against the plan's
       0.55 pF, and the residual rose to 5.55 mV.
     - serious
     - The sampler pre-charges its bus in the REL cycle through a follower
       of the pin, so that SMP's kick is about a threshold. Smaller
       sampler junctions (5.51 mV) and an H bus pre-charged to VDD
       (4.26 mV) fell short; four more AZ cycles would have put the latch
       at 2.05 us. Now 2.184 mV at ss_cold, pin at VDD, extracted.
     - row residual of signoff/sampler.toml (``signoff run
       signoff/sampler.toml``, 2026-12-25 00:42 UTC)
   * - D4
     - The 12 fF aim for floating-gate wiring lay under a floor: the fringe
       to a stage's own input lines, about 0.86 fF a unit, scales every
       weight alike and costs no margin; what attenuates is the rest.
     - minor
     - tools/fg_wiring.py splits each gate's extracted wiring. The paths'
       routing was changed (plate-to-plate ties with equal stubs, one
       riser by the inverter, ballast beside interior dummies): the rest is
       at most 7.50 fF (MAG2; 11.96 fF on MAG0 before), at most 6.9 % of
       the unit sum with the devices. Each line's share of the fringe lies
       within one point of its unit share; as a ratio of shares the
       one-unit control lines differ by up to 6.2 %, a weight error of at
       most 0.009 unit (about 0.7 mV), carried by the extracted runs.
     - datasheet section 6.8, from the extraction of ``signoff run
       signoff/lsb_path.toml`` and ``signoff/msb_path.toml`` (2026-12-25
       00:48 UTC)
   * - D5
     - A leaf given its layout in lockstrap.toml while it still failed DRC,
       LVS or its row would make lockstrap OPEN on a bad extraction.
     - serious
     - A leaf takes its layout in ip/cells.toml (shared by lockstrap.toml
       and the crossings) only after its own configuration passes; all
       five did (msb_path, lsb_path, sampler, latch, phase) before they
       were put back.
     - ``signoff run`` of each configuration in signoff/
   * - L1
     - With the MSB path extracted, the step when AZ opens reached 1.007 mV
       at tt and 1.24 mV at ff_hot (row az_injection, 1 mV): the first
       routing ran AZ and AZB beside other phase lines and the gate line.
     - serious
     - EV between AZ and AZB on the phase channels, each with a free track
       on both sides: 0.92 mV at tt, 0.64 mV at ff_hot. Little room is
       left at tt.
     - row az_injection
   * - L2
     - The circuit faults patch netlists; with every path drawn, the
       simulated netlists are extractions, which a patched schematic no
       longer reaches.
     - serious
     - The two circuit faults build the layouts again (``make gds``), since
       the path script draws from the netlists: mag1_ea_polarity gives 5
       codes of 9 at tt, reset_switch_wide 4.27 mV of injection at tt.
     - the faults check of ``signoff run signoff/lockstrap.toml``
   * - M1
     - ls_core listed with its layout in the shared cell list: a listed
       parent hides its children's layouts, so a bench that instantiates a
       leaf alone beside it can fall back to the leaf's schematic while the
       run reads as extracted; left unlisted, the core with its estimates
       removed would run with bare wires.
     - serious
     - ip/cells.toml names ls_core with its layout and no leaf inside it
       with a layout of its own; the leaf configurations keep their own
       lists. The model reads every floating gate from the core's
       extraction. The netlists of ``signoff sim`` runs were read: decode,
       margin, injection and the model's decoder and noise runs received
       the extracted core; the model's block run (model_steps) received the
       paths' schematics, and takes each gate's wiring from the core's
       extraction instead (doc/failures.md).
     - the run folders' netlists (cells.spice) of ``signoff sim
       signoff/lockstrap.toml``; tests/test_model.py
   * - M2
     - CPU: a core margin row at three corners and a nine-code macro decode
       at two corners, with the core extracted in three configurations,
       leave little of the 30 minutes on 8 cores.
     - serious
     - Timed first: the core's extraction 3 to 4 s; a nine-decode d_cosim
       run of the extracted core at ss_cold 50 core-seconds; one kit-cell
       decode of the extracted macro at tt 126 core-seconds. The core's row
       is one sixteen-state run at ss_cold (about 110 s); both layout
       faults are caught by LVS, rerunning no row; the macro's row is one
       three-code run at tt and one at ff_hot. Budgets: core.toml about
       150 core-seconds, macro.toml 1200.
     - CI wall time with core count, README
   * - M3
     - The plan read 0.8 pF as a bus's load and 50 fF more as under
       0.2 mV; it is about 0.3 mV on a 2.2 mV residual. Matching A_H's
       length to A_L's adds wire for nothing.
     - minor
     - Each bus runs only as far as its loads (PA_H ends at its sampler,
       the LSB path being its only path); the top-level part of each bus is
       under 50 fF (doc/wire_loads.md gives each). The sampler's residual on
       the extracted loads is 1.959 mV against 3 mV.
     - row residual of ``signoff run signoff/sampler.toml`` on the core's
       extracted loads
   * - M4
     - Every ground taps the one substrate, so a dropped strap between the
       routed sequencer's VGND and the macro's VSS still matches in LVS and
       simulates with capacitance only.
     - minor
     - The routed block's substrate is marked as its own node (81/53) in
       layout/lockstrap.py; tests/faults/macro_vss_joint.patch leaves out
       the sequencer's VSS straps and is caught by LVS (its substrate comes
       out as a net of its own). signoff's LVS also reports a device that
       reaches its net only through the substrate, so it would catch the
       fault without the marker too.
     - the faults check of ``signoff run signoff/macro.toml``
   * - M5
     - Leaf benches given the core's extracted line loads as typed figures
       keep them when the core's layout changes.
     - minor
     - ``make wire-loads`` (in ``make all``) writes each bench's include
       from ``signoff extract`` of the core and of the bench's leaf
       (tools/wire_loads.py); no figure is typed into a bench. It stops on
       a net it cannot find and on any line it cannot read.
     - tests/test_wire_loads.py; the five leaf configurations' runs
   * - M6
     - The README's schematic column, rerun after the estimates leave
       ls_core, would run the decoder with no top-level wiring at all.
     - minor
     - The schematic column is frozen at its last run with estimates and
       labelled so; it is not rerun.
     - README and datasheet tables
   * - M7
     - The idle budget said 0.7 uA for 13 flops at 70 nA each; the routed
       sequencer adds buffers and delay cells that no row counts.
     - minor
     - The budget counts the simulated 0.279 uA of the sequencer
       (datasheet, section 4); the macro's ff_hot run prints its idle
       current with the routed sequencer, row macro_idle, held to 2 uA.
     - row macro_idle of ``signoff run signoff/macro.toml``
   * - M8
     - RST_N high from power-up: no decode at the first START; row
       avg_current read as the macro's decode current.
     - minor
     - Datasheet and README: RST_N low at power-up; the macro's decode
       current above avg_current, not measured.
     - documents only

// ls_seq: decode sequencer of lockstrap (lockstrap architecture, sections 4 and 5).
//
// One decode per rising edge of START, run from the bench clock CLK (20 MHz, 50 ns).
// Gated edges after wake, t = index from the first gated edge (the wake edge):
//   t0   en  = 1                 wake: the only flop that may change (rule 1 below)
//   t1   rel = 1                 buses released from VSS, one cycle before SMP
//   t2   smp = 1                 AZ (already on) runs N_AZ cycles from here
//   t28  az  = 0                 t2 + N_AZ
//   t29  smp = 0
//   t30  ev  = 1
//   t34  lat = 1                 t30 + N_EV; ev stays on
//   t36  lat = 0                 t34 + N_LAT: code latched
//   t37  az  = 1                 FG held at trip while the plates return
//   t38  ev  = 0                 return switches open first ...
//   t39  rel = 0                 ... then the buses go back to VSS (break before make)
//   t40  en  = 0
//   t41  ack = req               run off, valid on
// No two of rel, smp, az, ev change on one edge. START to LAT falling is the wake
// (at most one CLK period) plus 36 periods: at most 37 x 50 ns = 1.85 us.
// Two steps differ from the plan's text (lockstrap architecture, section 5): rel rises
// one edge after en, since the wake edge may change en alone (rule 1); and ev and rel
// fall on two edges (ev first, so that a bus never has its return switch and its
// VSS switch on together), since no two of rel, smp, az, ev may share an edge.
//
// Flops: en rel smp az ev lat (registered outputs, 6), cnt (5), req, ack: 13.
// Over the plan's 8 because each phase output is its own flop, the outputs stay
// constant through the N_AZ wait so that count needs ceil(log2(N_AZ + 3)) flops of
// its own, and the one-decode-per-edge handshake needs req and ack. The counter is
// shared by the AZ wait and the EV/LAT steps, and its top bit doubles as the 'seen'
// flag in idle. None of them is clocked in idle: only the clock gate sees CLK.
module ls_seq #(
  parameter int N_AZ  = 26,  // AZ cycles counted from SMP on
  parameter int N_EV  = 4,   // EV cycles before LAT
  parameter int N_LAT = 2    // LAT cycles (EV still on)
) (
  input  logic clk,    // CLK: in idle it reaches only the clock gate u_cg
  input  logic rst_n,  // rule 4: asynchronous, active low; every flop to idle, VALID low
  input  logic start,  // rule 2: asynchronous to CLK, may be held high (power-good);
                       // only its rising edge acts, one decode per edge
  output logic en,     // inverter power (1 = powered); each phase output is a flop's Q
  output logic rel,    // 1 = buses released from VSS; idle 0 (buses at VSS)
  output logic smp,    // samplers closed
  output logic az,     // reset switches closed; idle 1
  output logic ev,     // evaluate: return switches to the rails
  output logic lat,    // latches loaded
  output logic valid   // rule 3: code latched and powered down since the last accepted
                       // START edge; cleared asynchronously when a START edge is
                       // accepted; low from reset until the first decode completes
);

  // Counter width: the AZ wait reaches N_AZ + 2 before the counter clears at EV on;
  // after EV on it reaches N_EV + N_LAT + 4 at the end, which must stay below the top
  // bit so that it never looks like a start value (low bits zero) and never sets 'seen'.
  localparam int CW_AZ = $clog2(N_AZ + 3);
  localparam int CW_EV = $clog2(N_EV + N_LAT + 5) + 1;
  localparam int CW    = (CW_AZ > CW_EV) ? CW_AZ : CW_EV;
  localparam logic [CW-1:0] SEEN = {1'b1, {(CW - 1){1'b0}}};  // idle value after a decode

  if (N_AZ < 1 || N_EV < 1 || N_LAT < 1) begin : g_bad_counts
    $error("ls_seq: N_AZ, N_EV and N_LAT must each be at least 1");
  end

  logic req, ack, run;
  wire  gclk;  // gated clock of every flop but req (a net: driven by the cell's GCLK)
  logic [CW-1:0] cnt;

  // Rule 2: a START edge toggles req (D = not ack); run = req xor ack. While a decode
  // runs, req == ~ack already, so a START edge leaves req as it is: it is ignored.
  // Holding START high gives no further edge, hence one decode only.
  always_ff @(posedge start or negedge rst_n)
    if (!rst_n) req <= 1'b0;
    else        req <= ~ack;

  assign run = req ^ ack;

  // The only cell that sees CLK in idle. Its latch is transparent while CLK is low;
  // run rises asynchronously, so the first GCLK pulse may be a runt (rule 1 below).
  sky130_fd_sc_hd__dlclkp_1 u_cg (.CLK(clk), .GATE(run), .GCLK(gclk));

  // Rule 3: valid = seen & ~(req ^ ack), seen = cnt[CW-1] (set to SEEN at the end of
  // the first decode, kept in idle). req changes only at a START edge, ack and cnt
  // only on a gated edge, and req == ack then; so valid falls only with req (one input
  // of an xnor) and rises only on the done edge, where cnt[CW-1] and the xnor both
  // rise: no glitch. cnt moves during a decode only while run = 1 holds valid low.
  assign valid = cnt[CW-1] & ~run;

  // Phase decodes, from flop outputs only.
  // Counter at a start value (low bits zero: 0 or SEEN). It holds in idle, after t0
  // and after t1, and also after t30 (EV on clears it) and where the AZ wait passes
  // SEEN; each decode below that reads it also reads outputs that tell these apart.
  logic first;
  assign first = (cnt[CW-2:0] == '0);

  logic wake, rel_on, smp_on, az_off, smp_off, ev_on, lat_on, lat_off, az_on, ev_off,
        rel_off, en_off, done;
  // Rule 1: runt-proof wake. While en = 0 and the counter is at a start value, every
  // flop but en has D == Q (in idle rel = smp = ev = lat = 0, and every change below
  // needs one of en, rel, smp, ev, lat set, or ~first), so the
  // possibly runt first gated edge either sets en or leaves every flop as it was, and
  // a metastable en has one whole CLK period to resolve before any flop reads it.
  assign wake    = ~en & first;                        // t0
  assign rel_on  =  en & ~rel & first;                 // t1
  assign smp_on  = rel & az & ~smp & ~ev & first;      // t2
  assign az_off  = smp & az & (cnt == CW'(N_AZ));      // t2 + N_AZ
  assign smp_off = smp & ~az;                          // next
  assign ev_on   = rel & ~smp & ~az & ~ev;             // next
  assign lat_on  = ev & ~az & ~lat & (cnt == CW'(N_EV - 1));          // EV + N_EV
  assign lat_off = lat & (cnt == CW'(N_EV + N_LAT - 1));              // + N_LAT
  assign az_on   = ev & ~az & ~lat & (cnt == CW'(N_EV + N_LAT));      // next
  assign ev_off  = ev & az;                            // next
  assign rel_off = rel & az & ~smp & ~ev & ~first;     // next
  assign en_off  = en & ~rel & ~first;                 // next
  assign done    = ~en & ~first;                       // next: ack := req

  // Every flop of the sequence is clocked by gclk; rule 4: reset puts each in idle.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      en  <= 1'b0;
      rel <= 1'b0;
      smp <= 1'b0;
      az  <= 1'b1;
      ev  <= 1'b0;
      lat <= 1'b0;
      cnt <= '0;     // seen = 0: VALID low until the first decode completes
      ack <= 1'b0;
    end else begin
      en  <= en  ? ~en_off  : wake;
      rel <= rel ? ~rel_off : rel_on;
      smp <= smp ? ~smp_off : smp_on;
      az  <= az  ? ~az_off  : az_on;
      ev  <= ev  ? ~ev_off  : ev_on;
      lat <= lat ? ~lat_off : lat_on;
      // Hold while en = 0 at a start value (rule 1); clear at REL on and EV on;
      // count otherwise; park at SEEN when the decode is done.
      if (done)                 cnt <= SEEN;
      else if (!en)             cnt <= cnt;
      else if (rel_on || ev_on) cnt <= '0;
      else                      cnt <= cnt + 1'b1;
      if (done) ack <= req;      // req is stable here: START edges are ignored in a run
    end

endmodule

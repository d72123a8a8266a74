// =============================================================================
// ls_seq: decode sequencer of lockstrap
// =============================================================================
module ls_seq #(
  parameter int N_AZ  = 26,  // AZ cycles counted from SMP on
  parameter int N_EV  = 4,   // EV cycles before LAT
  parameter int N_LAT = 2    // LAT cycles (EV still on)
) (
`ifdef USE_POWER_PINS
  inout  wire  VPWR,   // supply of the clock gate
  inout  wire  VGND,
`endif
  input  logic clk,    // bench clock, 20 MHz
  input  logic rst_n,  // asynchronous reset, active low
  input  logic start,  // rising edge: one decode
  output logic en,     // inverters powered
  output logic rel,    // buses released from VSS
  output logic smp,    // samplers closed
  output logic az,     // reset switches closed
  output logic ev,     // evaluate
  output logic lat,    // latches loaded
  output logic valid   // code latched, powered down
);

  // ---- counter width --------------------------------------------------------
  localparam int CW_AZ = $clog2(N_AZ + 3);               // AZ wait: up to N_AZ + 2
  localparam int CW_EV = $clog2(N_EV + N_LAT + 5) + 1;   // EV to end: below top bit
  localparam int CW    = (CW_AZ > CW_EV) ? CW_AZ : CW_EV;
  localparam logic [CW-1:0] SEEN = {1'b1, {(CW - 1){1'b0}}};  // idle value after a decode

  if (N_AZ < 1 || N_EV < 1 || N_LAT < 1) begin : g_bad_counts
    $error("ls_seq: N_AZ, N_EV and N_LAT must each be at least 1");
  end

  logic req, ack, run;
  wire  gclk;  // driven by the clock gate cell
  logic [CW-1:0] cnt;

  // ---- START handshake: edges in a run ignored ------------------------------
  always_ff @(posedge start or negedge rst_n)
    if (!rst_n) req <= 1'b0;
    else        req <= ~ack;

  assign run = req ^ ack;

  // ---- clock gate: the only cell clocked in idle ----------------------------
  // first GCLK pulse may be a runt
  sky130_fd_sc_hd__dlclkp_1 u_cg (
`ifdef USE_POWER_PINS
    .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND),
`endif
    .CLK(clk), .GATE(run), .GCLK(gclk));

  // ---- VALID: seen and not running, glitch-free -----------------------------
  assign valid = cnt[CW-1] & ~run;

  // ---- phase decodes, from flop outputs only --------------------------------
  logic first;
  assign first = (cnt[CW-2:0] == '0);  // counter at 0 or SEEN

  logic wake, rel_on, smp_on, az_off, smp_off, ev_on, lat_on, lat_off, az_on, ev_off,
        rel_off, en_off, done;
  // runt-proof wake: only en may change
  assign wake    = ~en & first;                                   // t0
  assign rel_on  =  en & ~rel & first;                            // t1
  assign smp_on  = rel & az & ~smp & ~ev & first;                 // t2
  assign az_off  = smp & az & (cnt == CW'(N_AZ));                 // t2 + N_AZ
  assign smp_off = smp & ~az;                                     // next
  assign ev_on   = rel & ~smp & ~az & ~ev;                        // next
  assign lat_on  = ev & ~az & ~lat & (cnt == CW'(N_EV - 1));      // EV + N_EV
  assign lat_off = lat & (cnt == CW'(N_EV + N_LAT - 1));          // + N_LAT
  assign az_on   = ev & ~az & ~lat & (cnt == CW'(N_EV + N_LAT));  // next
  assign ev_off  = ev & az;                                       // next
  assign rel_off = rel & az & ~smp & ~ev & ~first;                // next
  assign en_off  = en & ~rel & ~first;                            // next
  assign done    = ~en & ~first;                                  // next: ack := req

  // ---- phase flops, reset to idle -------------------------------------------
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      en  <= 1'b0;
      rel <= 1'b0;
      smp <= 1'b0;
      az  <= 1'b1;
      ev  <= 1'b0;
      lat <= 1'b0;
      cnt <= '0;     // VALID low until a decode
      ack <= 1'b0;
    end else begin
      en  <= en  ? ~en_off  : wake;
      rel <= rel ? ~rel_off : rel_on;
      smp <= smp ? ~smp_off : smp_on;
      az  <= az  ? ~az_off  : az_on;
      ev  <= ev  ? ~ev_off  : ev_on;
      lat <= lat ? ~lat_off : lat_on;
      // hold, clear, count, park at SEEN
      if (done)                 cnt <= SEEN;
      else if (!en)             cnt <= cnt;
      else if (rel_on || ev_on) cnt <= '0;
      else                      cnt <= cnt + 1'b1;
      if (done) ack <= req;      // req stable in a run
    end

endmodule

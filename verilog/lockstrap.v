// =============================================================================
// lockstrap: behavioural view of the strap decoder
// =============================================================================
module lockstrap (
`ifdef USE_POWER_PINS
  inout  wire  VDD,
  inout  wire  VSS,
`endif
  input  real  PA,     // pin A, / VDD
  input  real  PB,     // pin B, / VDD
  input  wire  CLK,    // 20 MHz
  input  wire  RST_N,  // asynchronous, active low
  input  wire  START,  // rising edge: one decode
  output wire  SGN,
  output wire  MAG2,
  output wire  MAG1,
  output wire  MAG0,
  output wire  VALID
);

  `include "ls_weights.vh"

  // ---- sequencer: the product's RTL -----------------------------------------
  wire en, rel, smp, az, ev, lat, valid;

  ls_seq u_seq (
`ifdef USE_POWER_PINS
    .VPWR (VDD),
    .VGND (VSS),
`endif
    .clk  (CLK),
    .rst_n(RST_N),
    .start(START),
    .en   (en),
    .rel  (rel),
    .smp  (smp),
    .az   (az),
    .ev   (ev),
    .lat  (lat),
    .valid(valid)
  );

  // ---- analog core: behavioural ---------------------------------------------
  // unspecified pin level: code unknown
  function automatic logic level_ok(input real x);
    return x == 0.0 || (x >= LEVEL_MID_LO && x <= LEVEL_MID_HI) || x == 1.0;
  endfunction

  // f = 0 undecided
  function automatic logic decide(input real f);
    return (f > 0.0) ? 1'b1 : (f < 0.0) ? 1'b0 : 1'bx;
  endfunction

  // floating gates hold the pins when AZ opens
  real  xa, xb;
  logic held;  // a specified sample, taken in a run

  always @(az)
    if (az === 1'b0) begin
      xa   = PA;
      xb   = PB;
      held = (en === 1'b1 && rel === 1'b1 && smp === 1'b1) && level_ok(PA) && level_ok(PB);
    end else begin
      held = 1'b0;
    end

  // stages resolve in EV, AZ open
  logic d_ea, d_u025, d_u075, d_u125, d_u175;
  logic [3:0] q;  // SGN MAG2 MAG1 MAG0 at the latch inputs

  always @* begin
    d_ea   = decide(f_ea  (xa, xb));
    d_u025 = decide(f_u025(xa, xb));
    d_u075 = decide(f_u075(xa, xb));
    d_u125 = decide(f_u125(xa, xb));
    d_u175 = decide(f_u175(xa, xb));
    q[3]   = SGN_ON_NEG  ^ decide(f_sgn (xa, xb));
    q[2]   = MAG2_ON_NEG ^ decide(f_mag2(xa, xb, d_u175));
    q[1]   = MAG1_ON_NEG ^ decide(f_mag1(xa, xb, d_ea, d_u025, d_u175));
    q[0]   = MAG0_ON_NEG ^ decide(f_mag0(xa, xb, d_u075, d_u125, d_u175));
    if ((^{d_ea, d_u025, d_u075, d_u125, d_u175}) === 1'bx)  // not $isunknown: Icarus
      q = 4'bxxxx;
    if (!(held === 1'b1 && ev === 1'b1 && az === 1'b0 && smp === 1'b0))
      q = 4'bxxxx;
  end

  // ---- output latches: no reset, unknown until the first decode -------------
  logic [3:0] code;

  always_latch
    if (lat) code <= q;

  // ---- outputs --------------------------------------------------------------
`ifdef USE_POWER_PINS
  wire pwr = (VDD === 1'b1) && (VSS === 1'b0);
  assign {SGN, MAG2, MAG1, MAG0} = pwr ? code : 4'bxxxx;
  assign VALID                  = pwr ? valid : 1'bx;
`else
  assign {SGN, MAG2, MAG1, MAG0} = code;
  assign VALID                  = valid;
`endif

endmodule

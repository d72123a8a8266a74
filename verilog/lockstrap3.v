// =============================================================================
// lockstrap3: behavioural view of the three-pin strap decoder
// =============================================================================
module lockstrap3 (
`ifdef USE_POWER_PINS
  inout  wire  VDD,
  inout  wire  VSS,
`endif
  input  real  PA,     // pin A, / VDD
  input  real  PB,     // pin B, / VDD
  input  real  PC,     // pin C, / VDD
  input  wire  CLK,    // 20 MHz
  input  wire  RST_N,  // asynchronous, active low
  input  wire  START,  // rising edge: one decode
  output wire  SGN,
  output wire  MAG3,
  output wire  MAG2,
  output wire  MAG1,
  output wire  MAG0,
  output wire  VALID
);

  `include "ls_weights3.vh"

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
  real  xa, xb, xc;
  logic held;  // a specified sample, taken in a run

  always @(az)
    if (az === 1'b0) begin
      xa   = PA;
      xb   = PB;
      xc   = PC;
      held = (en === 1'b1 && rel === 1'b1 && smp === 1'b1) &&
             level_ok(PA) && level_ok(PB) && level_ok(PC);
    end else begin
      held = 1'b0;
    end

  // stages resolve in EV, AZ open
  logic d_b025, d_b075, d_ab075, d_ab125, d_ab175, d_ac025, d_ac175;
  logic d_bc025, d_bc175, d_abc075, d_abc125, d_abc225;
  logic [4:0] q;  // SGN MAG3 MAG2 MAG1 MAG0 at the latch inputs

  always @* begin
    d_b025   = decide(f_b025  (xa, xb, xc));
    d_b075   = decide(f_b075  (xa, xb, xc));
    d_ab075  = decide(f_ab075 (xa, xb, xc));
    d_ab125  = decide(f_ab125 (xa, xb, xc));
    d_ab175  = decide(f_ab175 (xa, xb, xc));
    d_ac025  = decide(f_ac025 (xa, xb, xc));
    d_ac175  = decide(f_ac175 (xa, xb, xc));
    d_bc025  = decide(f_bc025 (xa, xb, xc));
    d_bc175  = decide(f_bc175 (xa, xb, xc));
    d_abc075 = decide(f_abc075(xa, xb, xc));
    d_abc125 = decide(f_abc125(xa, xb, xc));
    d_abc225 = decide(f_abc225(xa, xb, xc));
    q[4] = SGN_ON_NEG  ^ decide(f_sgn (xa, xb, xc, d_b075, d_abc125, d_ab075, d_ab125,
                                       d_bc025));
    q[3] = MAG3_ON_NEG ^ decide(f_mag3(xa, xb, xc, d_b075, d_ab125, d_ab175));
    q[2] = MAG2_ON_NEG ^ decide(f_mag2(xa, xb, xc, d_b025, d_b075, d_abc075, d_abc225,
                                       d_ab075, d_ab125));
    q[1] = MAG1_ON_NEG ^ decide(f_mag1(xa, xb, xc, d_b025, d_b075, d_abc075, d_abc225,
                                       d_bc025, d_bc175, d_ac025, d_ac175));
    q[0] = MAG0_ON_NEG ^ decide(f_mag0(xa, xb, xc, d_abc075, d_abc125, d_abc225, d_ab075,
                                       d_ab125, d_ab175, d_bc025, d_ac025));
    if ((^{d_b025, d_b075, d_ab075, d_ab125, d_ab175, d_ac025, d_ac175, d_bc025, d_bc175,
           d_abc075, d_abc125, d_abc225}) === 1'bx)  // not $isunknown: Icarus
      q = 5'bxxxxx;
    if (!(held === 1'b1 && ev === 1'b1 && az === 1'b0 && smp === 1'b0))
      q = 5'bxxxxx;
  end

  // ---- output latches: no reset, unknown until the first decode -------------
  logic [4:0] code;

  always_latch
    if (lat) code <= q;

  // ---- outputs --------------------------------------------------------------
`ifdef USE_POWER_PINS
  wire pwr = (VDD === 1'b1) && (VSS === 1'b0);
  assign {SGN, MAG3, MAG2, MAG1, MAG0} = pwr ? code : 5'bxxxxx;
  assign VALID                        = pwr ? valid : 1'bx;
`else
  assign {SGN, MAG3, MAG2, MAG1, MAG0} = code;
  assign VALID                        = valid;
`endif

endmodule

// =============================================================================
// tb_lockstrap: self-checking bench of the sequencer in a view
// =============================================================================
`timescale 1ns / 1ps

module tb_lockstrap;
  localparam real TCLK  = 50.0;  // CLK 20 MHz
  localparam int  N_AZ  = 26;
  localparam int  N_EV  = 4;
  localparam int  N_LAT = 2;
`ifdef LOCKSTRAP3
  localparam int  NB     = 5;  // SGN MAG3 .. MAG0
  localparam int  N_PINS = 3;
`else
  localparam int  NB     = 4;  // SGN MAG2 .. MAG0
  localparam int  N_PINS = 2;
`endif
  localparam int  N_STATES = 4 ** N_PINS;  // levels 0, 0.48, 0.52, 1
  localparam int  N_CODES  = 3 ** N_PINS;

  // ---- expected edge index from wake ----------------------------------------
  localparam int T_REL_ON  = 1;
  localparam int T_SMP_ON  = 2;
  localparam int T_AZ_OFF  = T_SMP_ON + N_AZ;   // 28
  localparam int T_SMP_OFF = T_AZ_OFF + 1;      // 29
  localparam int T_EV_ON   = T_SMP_OFF + 1;     // 30
  localparam int T_LAT_ON  = T_EV_ON + N_EV;    // 34
  localparam int T_LAT_OFF = T_LAT_ON + N_LAT;  // 36
  localparam int T_AZ_ON   = T_LAT_OFF + 1;     // 37
  localparam int T_EV_OFF  = T_AZ_ON + 1;       // 38
  localparam int T_REL_OFF = T_EV_OFF + 1;      // 39
  localparam int T_EN_OFF  = T_REL_OFF + 1;     // 40
  localparam int T_VALID   = T_EN_OFF + 1;      // 41

  // ---- the view and its pins ------------------------------------------------
  logic clk = 1'b0, rst_n, start = 1'b0;  // rst_n: x to 0 at 1 ns
  real  pa = 0.0, pb = 0.0, pc = 0.0;  // pc: three pins only
  wire  sgn, mag3, mag2, mag1, mag0, valid;
`ifdef LOCKSTRAP3
  wire [NB-1:0] code = {sgn, mag3, mag2, mag1, mag0};
`else
  wire [NB-1:0] code = {sgn, mag2, mag1, mag0};
`endif

`ifdef USE_POWER_PINS
  logic vdd_on = 1'b1;
  wire  vdd = vdd_on, vss = 1'b0;
`else
  wire  vdd_on = 1'b1;
`endif

`ifdef LOCKSTRAP3
  lockstrap3 dut (
`ifdef USE_POWER_PINS
    .VDD(vdd), .VSS(vss),
`endif
    .PA(pa), .PB(pb), .PC(pc), .CLK(clk), .RST_N(rst_n), .START(start),
    .SGN(sgn), .MAG3(mag3), .MAG2(mag2), .MAG1(mag1), .MAG0(mag0), .VALID(valid));
`else
  lockstrap dut (
`ifdef USE_POWER_PINS
    .VDD(vdd), .VSS(vss),
`endif
    .PA(pa), .PB(pb), .CLK(clk), .RST_N(rst_n), .START(start),
    .SGN(sgn), .MAG2(mag2), .MAG1(mag1), .MAG0(mag0), .VALID(valid));
`endif

  // phases inside the view
  wire en = dut.en, rel = dut.rel, smp = dut.smp, az = dut.az, ev = dut.ev, lat = dut.lat;
  wire gclk = dut.u_seq.gclk;

  always #(TCLK / 2) clk = ~clk;

  // ---- unknown phase or VALID after reset, supply on ---------------------------
  int n_unknown = 0;
  always @(en, rel, smp, az, ev, lat, valid)
    if (rst_n === 1'b1 && vdd_on === 1'b1 && (^{en, rel, smp, az, ev, lat, valid}) === 1'bx)
      n_unknown++;

  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %.1f ns: %s", $realtime, what);
    end
  endtask

  // ---- expected code: v = 3A + B or 9A + 3B + C, sign and magnitude --------
  function automatic int trit(input real x);
    return (x < 0.25) ? -1 : (x > 0.75) ? 1 : 0;
  endfunction

  function automatic logic [NB-1:0] want_code(input real xa, xb, xc);
    int v, m;
`ifdef LOCKSTRAP3
    v = 9 * trit(xa) + 3 * trit(xb) + trit(xc);
`else
    v = 3 * trit(xa) + trit(xb);
`endif
    m = (v < 0) ? -v : v;
    return {v < 0, m[NB-2:0]};
  endfunction

  // ---- event log of one decode ----------------------------------------------
  real t_rise[7], t_fall[7];
  int  n_rise[7], n_fall[7];
  int  n_gclk, n_wake;
  localparam int EN = 0, REL = 1, SMP = 2, AZ = 3, EV = 4, LAT = 5, VALID = 6;
  function automatic string name(input int i);
    case (i)
      0: return "en"; 1: return "rel"; 2: return "smp"; 3: return "az";
      4: return "ev"; 5: return "lat"; default: return "valid";
    endcase
  endfunction

  task automatic clear_log();
    for (int i = 0; i < 7; i++) begin
      n_rise[i] = 0; n_fall[i] = 0; t_rise[i] = -1.0; t_fall[i] = -1.0;
    end
    n_gclk = 0;
  endtask

  task automatic note(input int i, input logic v);
    if (v === 1'b1) begin n_rise[i]++; t_rise[i] = $realtime; end
    else if (v === 1'b0) begin n_fall[i]++; t_fall[i] = $realtime; end
  endtask

  always @(en)    note(EN, en);
  always @(rel)   note(REL, rel);
  always @(smp)   note(SMP, smp);
  always @(az)    note(AZ, az);
  always @(ev)    note(EV, ev);
  always @(lat)   note(LAT, lat);
  always @(valid) note(VALID, valid);
  always @(posedge gclk) n_gclk++;
  always @(posedge en) n_wake++;

  // ---- phase order, every cycle ---------------------------------------------
  always @(negedge clk)
    if (rst_n === 1'b1) begin
      check(!rel || en,               "rel without en");
      check(!smp || (rel && en),      "smp without rel");
      check(!ev  || (rel && !smp),    "ev with smp or without rel");
      check(!lat || (ev && !az),      "lat outside EV or with az");
      check(az   || (en && rel),      "az open outside a run");
      check(!valid || !en,            "valid during a run");
    end

  // code moves only while LAT
  bit code_watch = 1'b1;
  always @(code)
    if (code_watch) check(lat === 1'b1, $sformatf("code moved to %b outside LAT", code));

  function automatic bit is_idle();
    return en === 1'b0 && rel === 1'b0 && smp === 1'b0 && az === 1'b1 && ev === 1'b0 &&
           lat === 1'b0;
  endfunction

  // cycle index from wake
  function automatic int idx(input real t);
    return $rtoi((t - t_rise[EN]) / TCLK + 0.5);
  endfunction

  // ---- checks of one decode -------------------------------------------------
  // valid_was_high: not the first after reset
  task automatic check_decode(input string tag, input real t_start, input bit valid_was_high);
    int ti[8];  // fixed array: Icarus queue crash
    for (int i = 0; i < 6; i++)
      check(n_rise[i] == 1 && n_fall[i] == 1,
            $sformatf("%s: %s rose %0d and fell %0d times (want 1 and 1)", tag, name(i),
                      n_rise[i], n_fall[i]));
    check(n_rise[VALID] == 1 && n_fall[VALID] == (valid_was_high ? 1 : 0),
          $sformatf("%s: valid rose %0d and fell %0d times (want 1 and %0d)", tag,
                    n_rise[VALID], n_fall[VALID], valid_was_high ? 1 : 0));
    check(t_rise[EN] > t_start && t_rise[EN] - t_start <= TCLK + 2.0,
          $sformatf("%s: wake %.1f ns after START (want within one CLK period)", tag,
                    t_rise[EN] - t_start));
    check(idx(t_rise[REL]) == T_REL_ON,  $sformatf("%s: rel on at t%0d", tag, idx(t_rise[REL])));
    check(idx(t_rise[SMP]) == T_SMP_ON,  $sformatf("%s: smp on at t%0d", tag, idx(t_rise[SMP])));
    check(idx(t_fall[AZ])  == T_AZ_OFF,  $sformatf("%s: az off at t%0d", tag, idx(t_fall[AZ])));
    check(idx(t_fall[SMP]) == T_SMP_OFF, $sformatf("%s: smp off at t%0d", tag, idx(t_fall[SMP])));
    check(idx(t_rise[EV])  == T_EV_ON,   $sformatf("%s: ev on at t%0d", tag, idx(t_rise[EV])));
    check(idx(t_rise[LAT]) == T_LAT_ON,  $sformatf("%s: lat on at t%0d", tag, idx(t_rise[LAT])));
    check(idx(t_fall[LAT]) == T_LAT_OFF, $sformatf("%s: lat off at t%0d", tag, idx(t_fall[LAT])));
    check(idx(t_rise[AZ])  == T_AZ_ON,   $sformatf("%s: az on at t%0d", tag, idx(t_rise[AZ])));
    check(idx(t_fall[EV])  == T_EV_OFF,  $sformatf("%s: ev off at t%0d", tag, idx(t_fall[EV])));
    check(idx(t_fall[REL]) == T_REL_OFF, $sformatf("%s: rel off at t%0d", tag, idx(t_fall[REL])));
    check(idx(t_fall[EN])  == T_EN_OFF,  $sformatf("%s: en off at t%0d", tag, idx(t_fall[EN])));
    // durations on the outputs
    check(idx(t_fall[AZ]) - idx(t_rise[SMP]) == N_AZ,
          $sformatf("%s: AZ with SMP for %0d cycles", tag, idx(t_fall[AZ]) - idx(t_rise[SMP])));
    check(idx(t_rise[LAT]) - idx(t_rise[EV]) == N_EV,
          $sformatf("%s: EV before LAT %0d cycles", tag, idx(t_rise[LAT]) - idx(t_rise[EV])));
    check(idx(t_fall[LAT]) - idx(t_rise[LAT]) == N_LAT,
          $sformatf("%s: LAT %0d cycles", tag, idx(t_fall[LAT]) - idx(t_rise[LAT])));
    // one of rel smp az ev an edge
    ti[0] = idx(t_rise[REL]); ti[1] = idx(t_fall[REL]); ti[2] = idx(t_rise[SMP]);
    ti[3] = idx(t_fall[SMP]); ti[4] = idx(t_rise[AZ]); ti[5] = idx(t_fall[AZ]);
    ti[6] = idx(t_rise[EV]); ti[7] = idx(t_fall[EV]);
    for (int a = 0; a < 8; a++)
      for (int b = a + 1; b < 8; b++)
        check(ti[a] != ti[b], $sformatf("%s: two of rel smp az ev change at t%0d", tag, ti[a]));
    // VALID: low from START until latched and powered down
    if (valid_was_high)
      check(t_fall[VALID] >= t_start && t_fall[VALID] < t_rise[EN],
            $sformatf("%s: valid cleared %.1f ns after START, before wake", tag,
                      t_fall[VALID] - t_start));
    check(t_rise[VALID] > t_fall[LAT] && t_rise[VALID] > t_fall[EN] &&
          idx(t_rise[VALID]) == T_VALID,
          $sformatf("%s: valid set at t%0d, after lat and en off", tag, idx(t_rise[VALID])));
    check(t_fall[LAT] - t_start <= 37.0 * TCLK + 2.0,
          $sformatf("%s: START to LAT falling %.1f ns (want <= 37 periods)", tag,
                    t_fall[LAT] - t_start));
    check(n_gclk == T_VALID + 1,
          $sformatf("%s: %0d gated edges (want %0d)", tag, n_gclk, T_VALID + 1));
  endtask

  // ---- idle: nothing moves, no gated edge -----------------------------------
  task automatic check_idle(input string tag, input int n, input logic want_valid);
    int g0;
    g0 = n_gclk;
    repeat (n) @(posedge clk);
    #1;
    check(is_idle(), $sformatf("%s: phases in idle state", tag));
    check(valid === want_valid, $sformatf("%s: valid = %b (want %b)", tag, valid, want_valid));
    check(n_gclk == g0, $sformatf("%s: %0d gated edges in idle (want 0)", tag, n_gclk - g0));
  endtask

  // ---- code after a decode --------------------------------------------------
  task automatic check_code(input string tag);
    logic [NB-1:0] w;
    w = want_code(pa, pb, pc);
    check(code === w, $sformatf("%s: code %b at pins %.2f %.2f %.2f (want %b)", tag, code, pa,
                                pb, pc, w));
  endtask

  // ---- one decode from a rising START, pins set before ----------------------
  // offset: START after a CLK rise; pulse: START width, 0 holds it high
  real t0;
  task automatic decode(input string tag, input real offset, input real pulse,
                        input bit valid_was_high);
    int w0;
    logic [NB-1:0] old;
    start = 1'b0;
    repeat (2) @(posedge clk);
    #(offset);
    clear_log();
    old = code;
    w0 = n_wake;
    start = 1'b1; t0 = $realtime;
    if (pulse > 0.0) #(pulse) start = 1'b0;
    #5 check(valid === 1'b0, $sformatf("%s: valid low 5 ns after START", tag));
    @(posedge ev);
    #1 check(valid === 1'b0 && code === old,
             $sformatf("%s: old code %b held, valid low in EV before LAT", tag, old));
    @(negedge lat);
    #1 check(valid === 1'b0 && code === want_code(pa, pb, pc),
             $sformatf("%s: new code %b latched, valid low at the end of LAT", tag, code));
    repeat (T_VALID - T_LAT_OFF + 3) @(posedge clk);
    #1 check_decode(tag, t0, valid_was_high);
    check_code(tag);
    check(n_wake - w0 == 1, $sformatf("%s: %0d decodes (want 1)", tag, n_wake - w0));
  endtask

  // ---- reset inside a decode at cycle k -------------------------------------
  task automatic reset_at(input int k);
    string tag;
    tag = $sformatf("reset at t%0d", k);
    start = 1'b0;
    repeat (2) @(posedge clk);
    #5 start = 1'b1;
    @(posedge en);
    repeat (k) @(posedge clk);
    #17 rst_n = 1'b0;
    #5 check(is_idle() && valid === 1'b0, $sformatf("%s: idle phases and valid low", tag));
    #35 rst_n = 1'b1;
    check_idle($sformatf("%s: after release, START still high", tag), 10, 1'b0);
    decode($sformatf("%s: next decode", tag), 9.0, 0.0, 1'b0);
  endtask

  // ---- runt first gated edge ------------------------------------------------
  // START in CLK high, then a 2 ns GCLK pulse: only en may move
  task automatic runt_wake(input string tag, input bit valid_was_high);
    start = 1'b0;
    repeat (2) @(posedge clk);
    #8;
    clear_log();
    start = 1'b1; t0 = $realtime;
    #2 force dut.u_seq.gclk = 1'b1;
    #2 release dut.u_seq.gclk;
    #3;
    check(en === 1'b1, $sformatf("%s: the pulse set en", tag));
    check({rel, smp, az, ev, lat, valid} === 6'b001000,
          $sformatf("%s: a phase but en moved (rel smp az ev lat valid %b)", tag,
                    {rel, smp, az, ev, lat, valid}));
    repeat (T_VALID + 2) @(posedge clk);
    #1;
    check(n_gclk == T_VALID + 1, $sformatf("%s: %0d gated edges with the runt (want %0d)",
                                           tag, n_gclk, T_VALID + 1));
    for (int i = 0; i < 6; i++)
      check(n_rise[i] == 1 && n_fall[i] == 1,
            $sformatf("%s: %s rose %0d and fell %0d times", tag, name(i), n_rise[i], n_fall[i]));
    check(n_rise[VALID] == 1 && n_fall[VALID] == (valid_was_high ? 1 : 0),
          $sformatf("%s: valid rose %0d and fell %0d times", tag, n_rise[VALID],
                    n_fall[VALID]));
    check(t_rise[REL] - t0 < TCLK,
          $sformatf("%s: rel on %.1f ns after START (want the first CLK edge)", tag,
                    t_rise[REL] - t0));
    check(t_rise[LAT] - t_rise[REL] == (T_LAT_ON - T_REL_ON) * TCLK,
          $sformatf("%s: rel to lat %.1f ns", tag, t_rise[LAT] - t_rise[REL]));
    check(t_fall[AZ] - t_rise[SMP] == N_AZ * TCLK,
          $sformatf("%s: AZ with SMP %.1f ns", tag, t_fall[AZ] - t_rise[SMP]));
    check(is_idle() && valid === 1'b1, $sformatf("%s: idle and valid after", tag));
    check_code(tag);
  endtask

  // ---- stimulus -------------------------------------------------------------
  real levels[4] = '{0.0, 0.48, 0.52, 1.0};
  bit  seen[2 ** NB];  // codes seen, by code
  int  n_seen;

  initial begin
    clear_log();
    n_wake = 0;
    // reset from power-up, mid-period release
    #1 rst_n = 1'b0;
    #(3.3 * TCLK);
    check(is_idle() && valid === 1'b0, "reset: idle phases and valid low");
    check($isunknown(code), "reset: code unknown before the first decode (latches have no reset)");
    rst_n = 1'b1;
    check_idle("after reset", 10, 1'b0);

    // START 13 ns after CLK, held high
    pa = 0.0; pb = 0.0;
    decode("decode 1 (START held high)", 13.0, 0.0, 1'b0);
    check_idle("START held high", 60, 1'b1);

    // START 1 ns before CLK
    pa = 1.0; pb = 0.52;
    decode("decode 2 (START 1 ns before CLK)", TCLK - 1.0, 0.0, 1'b1);
    check_idle("after decode 2", 20, 1'b1);

    // 2 ns START pulse
    pa = 0.48; pb = 1.0;
    decode("decode 3 (2 ns START pulse)", 31.0, 2.0, 1'b1);
    check_idle("after decode 3", 20, 1'b1);

    // START edges inside a decode ignored; pins move after AZ opens
    pa = 0.0; pb = 1.0; pc = 0.0;
    start = 1'b0;
    repeat (3) @(posedge clk);
    #31;
    clear_log();
    start = 1'b1; t0 = $realtime;
    @(posedge en);                                  // t0
    repeat (4) @(posedge clk);
    #7 start = 1'b0; #20 start = 1'b1;              // t4: in AZ
    pa = 1.0; pc = 0.52;                            // sampled at AZ opening
    repeat (T_AZ_OFF - 4) @(posedge clk);
    #9 pa = 0.0; pb = 0.0; pc = 1.0;                // after AZ opens: ignored
    repeat (T_LAT_ON - T_AZ_OFF) @(posedge clk);
    #3 start = 1'b0; #5 start = 1'b1;               // at LAT on
    repeat (T_EN_OFF - T_LAT_ON) @(posedge clk);
    #4 start = 1'b0; #11 start = 1'b1;              // after en off, before done
    repeat (4) @(posedge clk);
    #1 check_decode("decode 4 (START edges inside ignored)", t0, 1'b1);
    check(code === want_code(1.0, 1.0, 0.52),
          $sformatf("decode 4: code %b of the pins at AZ opening (want %b)", code,
                    want_code(1.0, 1.0, 0.52)));
    check_idle("after decode 4", 60, 1'b1);

    // reset inside a decode: in AZ, EV, LAT, power-down
    pa = 0.52; pb = 0.0;
    reset_at(7);
    reset_at(T_EV_ON + 1);
    reset_at(T_LAT_ON + 1);
    reset_at(T_EN_OFF);
    check_idle("after the resets", 10, 1'b1);

    // runt wake after a decode, after reset
    pa = 1.0; pb = 0.0;
    runt_wake("runt wake after a decode", 1'b1);
    check_idle("after the runt wake", 10, 1'b1);
    start = 1'b0;
    #3 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    pa = 0.0; pb = 0.48;
    runt_wake("runt wake after a reset", 1'b0);
    check_idle("after the second runt wake", 10, 1'b1);

    // every pin state, every code: 16 and 9, or 64 and 27
    n_seen = 0;
    for (int k = 0; k < N_STATES; k++) begin
      pa = levels[k / 4 ** (N_PINS - 1)];
      pb = levels[k / 4 ** (N_PINS - 2) % 4];
      pc = (N_PINS > 2) ? levels[k % 4] : 0.0;
      decode($sformatf("pins %.2f %.2f %.2f", pa, pb, pc), 3.0 + 48.0 * k / N_STATES, 0.0,
             1'b1);
      if (!$isunknown(code) && !seen[code]) begin seen[code] = 1'b1; n_seen++; end
    end
    check(n_seen == N_CODES, $sformatf("%0d distinct codes over the %0d pin states (want %0d)",
                                       n_seen, N_STATES, N_CODES));

    // a pin off the specified levels: code unknown, valid high
    pa = 0.30; pb = 0.0;
    start = 1'b0;
    repeat (2) @(posedge clk);
    #7 start = 1'b1;
    repeat (T_VALID + 3) @(posedge clk);
    #1 check(valid === 1'b1 && $isunknown(code),
             $sformatf("pin A at 0.30: valid %b, code %b (want 1 and unknown)", valid, code));
    pa = 0.0;
    decode("after the unknown code", 21.0, 0.0, 1'b1);
`ifdef LOCKSTRAP3
    // pin C just past the mid band
    pc = 0.53;
    start = 1'b0;
    repeat (2) @(posedge clk);
    #7 start = 1'b1;
    repeat (T_VALID + 3) @(posedge clk);
    #1 check(valid === 1'b1 && $isunknown(code),
             $sformatf("pin C at 0.53: valid %b, code %b (want 1 and unknown)", valid, code));
    pc = 1.0;
    decode("after the unknown code of pin C", 17.0, 0.0, 1'b1);
`endif

`ifdef USE_POWER_PINS
    // supply off: outputs unknown
    code_watch = 1'b0;
    #100 vdd_on = 1'b0;
    #1 check($isunknown(code) && valid === 1'bx, "VDD off: outputs unknown");
    vdd_on = 1'b1;
    #1 check(!$isunknown(code) && valid === 1'b1, "VDD back: outputs held");
`endif

    check(n_unknown == 0, $sformatf("%0d phase or VALID changes to an unknown value", n_unknown));
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $finish(0);
  end

  // time-out: no figure, exit 1
  initial begin
    #(20000.0 * TCLK);
    $display("FAIL: time-out after %0d checks, %0d failed", passed + failed, failed);
    $finish_and_return(1);
  end
endmodule

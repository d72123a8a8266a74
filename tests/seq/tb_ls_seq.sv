// =============================================================================
// tb_ls_seq: self-checking bench of ls_seq
// =============================================================================
`timescale 1ns / 1ps

module tb_ls_seq;
  localparam real TCLK  = 50.0;  // CLK 20 MHz
  localparam int  N_AZ  = 26;
  localparam int  N_EV  = 4;
  localparam int  N_LAT = 2;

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

  logic clk = 1'b0, rst_n, start = 1'b0;  // rst_n: x to 0 at 1 ns
  wire  en, rel, smp, az, ev, lat, valid;

  ls_seq dut (.clk(clk), .rst_n(rst_n), .start(start), .en(en), .rel(rel), .smp(smp),
              .az(az), .ev(ev), .lat(lat), .valid(valid));

  always #(TCLK / 2) clk = ~clk;

  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %.1f ns: %s", $realtime, what);
    end
  endtask

  // ---- event log of one decode ----------------------------------------------
  real t_rise[7], t_fall[7];
  int  n_rise[7], n_fall[7];
  int  n_gclk;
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
  always @(posedge dut.gclk) n_gclk++;

  // unknown output after reset fails
  int n_unknown = 0;
  always @(en, rel, smp, az, ev, lat, valid)
    if (rst_n === 1'b1 && (^{en, rel, smp, az, ev, lat, valid}) === 1'bx) n_unknown++;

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
    // VALID: clear at START, set after en off
    if (valid_was_high)
      check(t_fall[VALID] >= t_start && t_fall[VALID] < t_rise[EN],
            $sformatf("%s: valid cleared %.1f ns after START, before wake", tag,
                      t_fall[VALID] - t_start));
    check(t_rise[VALID] > t_fall[EN] && idx(t_rise[VALID]) == T_VALID,
          $sformatf("%s: valid set at t%0d, after en off", tag, idx(t_rise[VALID])));
    check(t_fall[LAT] - t_start <= 37.0 * TCLK + 2.0,
          $sformatf("%s: START to LAT falling %.1f ns (want <= 37 periods)", tag,
                    t_fall[LAT] - t_start));
    check(n_gclk == T_VALID + 1,
          $sformatf("%s: %0d gated edges (want %0d)", tag, n_gclk, T_VALID + 1));
    $display("%s: START to LAT falling %.1f ns = %.2f periods; %0d gated edges", tag,
             t_fall[LAT] - t_start, (t_fall[LAT] - t_start) / TCLK, n_gclk);
  endtask

  // ---- idle: nothing moves, no gated edge -----------------------------------
  task automatic check_idle(input string tag, input int n, input logic want_valid);
    int g0;
    g0 = n_gclk;
    repeat (n) @(posedge clk);
    #1;
    check(is_idle(), $sformatf("%s: outputs in idle state", tag));
    check(valid === want_valid, $sformatf("%s: valid = %b (want %b)", tag, valid, want_valid));
    check(n_gclk == g0, $sformatf("%s: %0d gated edges in idle (want 0)", tag, n_gclk - g0));
  endtask


  // ---- runt first gated edge ------------------------------------------------
  // 2 ns GCLK pulse in idle: only en moves
  task automatic runt_wake(input string tag);
    logic [10:0] snap;
    snap = {dut.rel, dut.smp, dut.az, dut.ev, dut.lat, dut.cnt, dut.ack};
    @(posedge clk); #10;
    force dut.gclk = 1'b1;
    #2 release dut.gclk;
    #5;
    check(en === 1'b1, $sformatf("%s: the pulse set en", tag));
    check({dut.rel, dut.smp, dut.az, dut.ev, dut.lat, dut.cnt, dut.ack} === snap,
          $sformatf("%s: no flop but en changed (%b -> %b)", tag, snap,
                    {dut.rel, dut.smp, dut.az, dut.ev, dut.lat, dut.cnt, dut.ack}));
    clear_log();
    #10 start = 1'b1;
    repeat (T_VALID + 2) @(posedge clk);
    #1;
    check(n_gclk == T_VALID, $sformatf("%s: %0d gated edges after the runt (want %0d)", tag,
                                       n_gclk, T_VALID));
    for (int i = 1; i < 6; i++)
      check(n_rise[i] == 1 && n_fall[i] == 1,
            $sformatf("%s: %s rose %0d and fell %0d times", tag, name(i), n_rise[i], n_fall[i]));
    check(n_rise[EN] == 0 && n_fall[EN] == 1 && n_rise[VALID] == 1,
          $sformatf("%s: en fell %0d times, valid rose %0d times", tag, n_fall[EN],
                    n_rise[VALID]));
    check(t_rise[LAT] - t_rise[REL] == (T_LAT_ON - T_REL_ON) * TCLK,
          $sformatf("%s: rel to lat %.1f ns", tag, t_rise[LAT] - t_rise[REL]));
    check(is_idle() && valid === 1'b1, $sformatf("%s: idle and valid after", tag));
  endtask

  // ---- stimulus -------------------------------------------------------------
  real t0;

  initial begin
    clear_log();
    // reset from power-up, mid-period release
    #1 rst_n = 1'b0;
    #(3.3 * TCLK);
    check(is_idle() && valid === 1'b0, "reset: idle outputs and valid low");
    rst_n = 1'b1;
    check_idle("after reset", 10, 1'b0);

    // START 13 ns after CLK, held high
    @(posedge clk); #13;
    clear_log();
    start = 1'b1; t0 = $realtime;
    #2 check(valid === 1'b0, "decode 1: valid low after START");
    repeat (T_VALID + 3) @(posedge clk);
    #1 check_decode("decode 1 (START held high)", t0, 1'b0);
    check_idle("START held high", 60, 1'b1);

    // START 1 ns before CLK
    start = 1'b0;
    repeat (4) @(posedge clk);
    #(TCLK - 1.0);
    clear_log();
    start = 1'b1; t0 = $realtime;
    #2 check(valid === 1'b0, "decode 2: valid cleared at START edge");
    repeat (T_VALID + 3) @(posedge clk);
    #1 check_decode("decode 2", t0, 1'b1);
    check_idle("after decode 2", 20, 1'b1);

    // START edges inside a decode ignored
    start = 1'b0;
    repeat (3) @(posedge clk);
    #31;
    clear_log();
    start = 1'b1; t0 = $realtime;
    @(posedge en);                                  // t0
    repeat (4) @(posedge clk);
    #7 start = 1'b0; #20 start = 1'b1;              // t4: in AZ
    repeat (T_LAT_ON - 4) @(posedge clk);
    #3 start = 1'b0; #5 start = 1'b1;               // at LAT on
    repeat (T_EN_OFF - T_LAT_ON) @(posedge clk);
    #4 start = 1'b0; #11 start = 1'b1;              // after en off, before done
    repeat (4) @(posedge clk);
    #1 check_decode("decode 3 (START edges inside ignored)", t0, 1'b1);
    check_idle("after decode 3", 60, 1'b1);

    // reset inside a decode
    start = 1'b0;
    repeat (2) @(posedge clk);
    #5 start = 1'b1;
    repeat (T_SMP_ON + 5) @(posedge clk);
    #17 rst_n = 1'b0;
    #5 check(is_idle() && valid === 1'b0, "reset in a decode: idle outputs and valid low");
    #35 rst_n = 1'b1;
    check_idle("after reset in a decode (START still high)", 20, 1'b0);
    start = 1'b0;
    repeat (2) @(posedge clk);
    #44;
    clear_log();
    start = 1'b1; t0 = $realtime;
    repeat (T_VALID + 3) @(posedge clk);
    #1 check_decode("decode 4 (after reset)", t0, 1'b0);
    check_idle("after decode 4", 10, 1'b1);

    // runt wake after a decode, after reset
    start = 1'b0;
    runt_wake("runt wake after a decode");
    check_idle("after the runt wake", 10, 1'b1);
    start = 1'b0;
    #3 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    runt_wake("runt wake after a reset");
    check_idle("after the second runt wake", 10, 1'b1);

    check(n_unknown == 0, $sformatf("%0d output changes to an unknown value", n_unknown));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $finish_and_return(1);
    $finish(0);
  end

  // time-out fails
  initial begin
    #(2000.0 * TCLK);
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end
endmodule

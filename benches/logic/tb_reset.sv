// =============================================================================
// tb_reset: sequencer outputs known from reset on
// =============================================================================
`timescale 1ns / 1ps

module tb_reset;
  localparam real TCLK   = 50.0;  // CLK 20 MHz
  localparam real SETTLE = 5.0;   // reset to outputs, unit-delay cells
  localparam int  N_RUN  = 45;    // cycles of one decode and done

  logic clk = 1'b0, clk_on = 1'b0, rst_n, start;  // all unknown at power-up
  wire  en, rel, smp, az, ev, lat, valid;
  wire  [6:0] outs = {en, rel, smp, az, ev, lat, valid};

  ls_seq dut (.clk(clk), .rst_n(rst_n), .start(start), .en(en), .rel(rel), .smp(smp),
              .az(az), .ev(ev), .lat(lat), .valid(valid));

  always #(TCLK / 2) if (clk_on) clk = ~clk;

  // ---- watch: every output change and every CLK edge after reset ------------
  bit armed = 1'b0;  // set SETTLE after the first reset
  bit unknown[7];    // ever unknown, by output
  int n_samples = 0;

  function automatic string name(input int i);
    case (i)
      6: return "en"; 5: return "rel"; 4: return "smp"; 3: return "az";
      2: return "ev"; 1: return "lat"; default: return "valid";
    endcase
  endfunction

  task automatic sample(input string when);
    n_samples++;
    for (int i = 0; i < 7; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        if (!unknown[i]) $display("UNKNOWN at %.1f ns: %s = %b (%s)", $realtime, name(i),
                                  outs[i], when);
        unknown[i] = 1'b1;
      end
  endtask

  always @(outs) if (armed) sample("output change");
  int n_wake = 0;
  always @(posedge en) n_wake++;
  always @(clk)  if (armed) sample("CLK edge");

  // ---- one decode, outputs watched throughout -------------------------------
  task automatic decode(input real offset);
    start = 1'b0;
    repeat (2) @(posedge clk);
    #(offset) start = 1'b1;
    repeat (N_RUN) @(posedge clk);
  endtask

  // ---- stimulus -------------------------------------------------------------
  initial begin
    // power-up: CLK still, START and reset unknown
    #3 rst_n = 1'b0;
    #(SETTLE) armed = 1'b1;
    sample("reset, CLK still");
    #20 start = 1'b0;
    sample("reset, START low");
    clk_on = 1'b1;
    repeat (4) @(posedge clk);
    #7 rst_n = 1'b1;                        // mid-cycle release
    repeat (20) @(posedge clk);
    decode(13.0);
    decode(TCLK - 1.0);

    // START high through reset, released 1 ns after CLK
    #10 start = 1'b1;
    #5 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    decode(20.0);

    // reset in AZ, in LAT; release 1 ns before CLK
    start = 1'b0;
    repeat (2) @(posedge clk);
    #5 start = 1'b1;
    repeat (10) @(posedge clk);
    #11 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(TCLK - 1.0) rst_n = 1'b1;
    repeat (10) @(posedge clk);
    start = 1'b0;
    repeat (2) @(posedge clk);
    #5 start = 1'b1;
    repeat (35) @(posedge clk);
    #3 rst_n = 1'b0;
    #(SETTLE) sample("reset in LAT");
    #30 rst_n = 1'b1;
    decode(40.0);

    // reset with CLK stopped
    clk_on = 1'b0;
    #100 rst_n = 1'b0;
    #(SETTLE) sample("reset, CLK stopped");
    #100 rst_n = 1'b1;
    clk_on = 1'b1;
    repeat (10) @(posedge clk);
    decode(17.0);

    begin : count
      int n;
      n = 0;
      for (int i = 0; i < 7; i++) n += unknown[i];
      // five decodes run to VALID, or the test did not run
      if (n_wake < 5) begin
        $display("FAIL: %0d decodes woke (want at least 5)", n_wake);
        $finish_and_return(1);
      end
      $display("reset_samples = %0d", n_samples);
      $display("unknown_outputs = %0d", n);
    end
    $finish(0);
  end

  // time-out: no figure, exit 1
  initial begin
    #(2000.0 * TCLK);
    $display("FAIL: time-out after %0d samples", n_samples);
    $finish_and_return(1);
  end
endmodule

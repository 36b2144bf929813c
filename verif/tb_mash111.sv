// =============================================================================
// tb_mash111.sv         self-checking testbench for the MASH 1-1-1
// =============================================================================

`timescale 1ns/1ps

module tb_mash111;

  localparam int  WINDOW  = 1 << 16;
  localparam int  LATENCY = 3;
  localparam real ONE     = 1048576.0;

  logic               clk_div = 1'b0;
  logic               rst_n   = 1'b0;
  logic               advance = 1'b1;
  logic        [19:0] fraction;
  logic signed [3:0]  offset;

  int passed = 0;
  int failed = 0;

  mash111 dut (
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .advance  (advance),
    .fraction (fraction),
    .offset   (offset)
  );

  always #3.85 clk_div = ~clk_div;

  // ---------------------------------------------------------------------------
  // One constant fraction
  // ---------------------------------------------------------------------------

  // The accumulated phase is sum(offset - x/2^20). For exact noise cancellation
  // it equals the second difference of the last residue, so it stays inside
  // +/-2 steps of the divider for ever.
  task automatic run_case(input string name, input logic [19:0] value);
    longint sum;
    longint phase;
    longint phase_peak;
    int     lowest;
    int     highest;
    int     unknowns;
    real    mean;
    real    error;
    bit     ok;

    sum        = 0;
    phase      = 0;
    phase_peak = 0;
    lowest     = 99;
    highest    = -99;
    unknowns   = 0;

    rst_n    = 1'b0;
    fraction = value;
    repeat (3) @(negedge clk_div);
    rst_n = 1'b1;
    repeat (LATENCY) @(negedge clk_div);

    for (int cycle = 0; cycle < WINDOW; cycle++) begin
      @(negedge clk_div);
      if ((^offset) === 1'bx) begin
        unknowns++;
        continue;
      end
      sum   += offset;
      phase += longint'(offset) * 1048576 - longint'(value);
      if (phase > phase_peak)  phase_peak = phase;
      if (-phase > phase_peak) phase_peak = -phase;
      if (offset < lowest)     lowest     = offset;
      if (offset > highest)    highest    = offset;
    end

    mean  = sum / real'(WINDOW);
    error = mean - value / ONE;
    ok    = (unknowns == 0) && (lowest >= -3) && (highest <= 4)
         && (error < 1.0e-4) && (error > -1.0e-4)
         && (phase_peak < 2 * 1048576);

    $display("%s mash %-10s x=%7d mean=%.7f error=%+.2e range=%0d..%0d phase_peak=%.3f",
             ok ? "PASS" : "FAIL", name, value, mean, error, lowest, highest,
             phase_peak / ONE);
    if (ok) passed++; else failed++;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    fraction = '0;

    run_case("half",      20'd524288);
    run_case("third",     20'd349525);
    run_case("zero",      20'd0);
    run_case("lsb",       20'd1);
    run_case("full",      20'hFFFFF);
    run_case("ch1754p8",  20'd1045350);
    run_case("ch1755p2",  20'd3226);

    $display("mash111: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

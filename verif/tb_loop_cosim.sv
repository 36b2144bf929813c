// =============================================================================
// tb_loop_cosim.sv      loop_cosim latency, boundary and preroll
// =============================================================================

`timescale 1ns/1ps

module tb_loop_cosim #(
  parameter int N_A_INT  = 26,
  parameter int N_A_FRAC = 0,
  parameter int N_B_INT  = 27,
  parameter int N_B_FRAC = 0,
  parameter int WORD_A    = 0,
  parameter int WORD_B    = 0,
  parameter int DAC_DELAY = 0,
  parameter int PREROLL   = 50
);

  logic clk_div = 1'b0;
  logic update  = 1'b0;
  logic rst_n   = 1'b0;
  logic step    = 1'b0;
  wire  [30:0] out_bits;

  loop_cosim #(
    .N_A_INT  (N_A_INT),
    .N_A_FRAC (N_A_FRAC),
    .N_B_INT  (N_B_INT),
    .N_B_FRAC (N_B_FRAC),
    .WORD_A    (WORD_A),
    .WORD_B    (WORD_B),
    .DAC_DELAY (DAC_DELAY),
    .PREROLL   (PREROLL)
  ) dut (
    .in_bits  ({clk_div, update, rst_n, step}),
    .out_bits (out_bits)
  );

  wire [3:0]  modulus  = out_bits[30:27];
  wire signed [8:0] dac_code = out_bits[26:18];
  wire [16:0] boundary = out_bits[17:1];
  wire        highpass = out_bits[0];

  // ---------------------------------------------------------------------------
  // Clock and update pulses
  // ---------------------------------------------------------------------------

  integer cycle = 0;

  always begin
    #3.0 clk_div = 1'b1;
    #1.7 update  = 1'b1;
    #0.3 clk_div = 1'b0;
    #0.2 update  = 1'b0;
    #2.5 cycle   = cycle + 1;
  end

  // ---------------------------------------------------------------------------
  // Log
  // ---------------------------------------------------------------------------

  wire [4:0] divide_by = 5'd16 + 5'(modulus);
  wire       stepped   = dut.step_sync[1];

  always @(posedge clk_div)
    $strobe("edge %0d modulus %0d code %0d boundary %0d highpass %0d step %0d",
            cycle, divide_by, dac_code, boundary, highpass, stepped);

  initial begin
    #20 rst_n = 1'b1;
    #200 step = 1'b1;
    #(7.7 * (PREROLL / 1000 + 40)) $finish;
  end

endmodule

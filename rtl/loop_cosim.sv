// =============================================================================
// loop_cosim.sv         modulation datapath wrapper for d_cosim
// =============================================================================

`timescale 1ns/1ps

// The Icarus shim maps the nodes in each d_cosim bracket onto a vector from
// its most significant bit down. Both vectors are therefore concatenations in
// bracket order:
//   [clk_div rst_n step]  [modulus3 .. modulus0 dac_code8 .. dac_code0]
module loop_cosim #(
  parameter int N_A_INT   = 27,
  parameter int N_A_FRAC  = 0,
  parameter int WORD_A    = 0,
  parameter int N_B_INT   = 27,
  parameter int N_B_FRAC  = 0,
  parameter int WORD_B    = 0,
  parameter int DAC_DELAY = 0
) (
  input  wire [2:0]  in_bits,
  output wire [12:0] out_bits
);

  localparam int WORD_BITS = 19;

  wire clk_div = in_bits[2];
  wire rst_n   = in_bits[1];
  wire step    = in_bits[0];

  // ---------------------------------------------------------------------------
  // Step synchronizer
  // ---------------------------------------------------------------------------

  logic [1:0] step_sync;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      step_sync <= '0;
    else
      step_sync <= {step_sync[0], step};
  end

  // ---------------------------------------------------------------------------
  // Channel and word sets
  // ---------------------------------------------------------------------------

  logic [4:0]                  n_int;
  logic [19:0]                 n_frac;
  logic signed [WORD_BITS-1:0] word;

  assign n_int  = step_sync[1] ? 5'(N_B_INT)          : 5'(N_A_INT);
  assign n_frac = step_sync[1] ? 20'(N_B_FRAC)        : 20'(N_A_FRAC);
  assign word   = step_sync[1] ? WORD_BITS'(WORD_B)   : WORD_BITS'(WORD_A);

  // ---------------------------------------------------------------------------
  // Datapath
  // ---------------------------------------------------------------------------

  logic [3:0]        modulus;
  logic signed [8:0] dac_code;

  mod_datapath #(.WORD_BITS(WORD_BITS)) datapath (
    .clk_div         (clk_div),
    .rst_n           (rst_n),
    .hold            (1'b0),
    .enable          (1'b1),
    .highpass_enable (1'b1),
    .n_int           (n_int),
    .n_frac          (n_frac),
    .word            (word),
    .dac_delay       (3'(DAC_DELAY)),
    .modulus         (modulus),
    .dac_code        (dac_code),
    .n_clipped       (),
    .dac_clipped     ()
  );

  assign out_bits = {modulus, dac_code};

endmodule

// =============================================================================
// mode_switch.sv        two-point and low-pass mode change on clk_div
// =============================================================================

`timescale 1ns/1ps

module mode_switch #(
  parameter int WORD_BITS = 19
) (
  input  logic                        clk_div,
  input  logic                        rst_n,
  input  logic                        low_pass_request,
  input  logic signed [WORD_BITS-1:0] word,
  output logic                        low_pass
);

  localparam int QUIET_WORD = 200;

  logic word_quiet;

  assign word_quiet = word >= -WORD_BITS'(QUIET_WORD) && word <= WORD_BITS'(QUIET_WORD);

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      low_pass <= 1'b0;
    else if (word_quiet)
      low_pass <= low_pass_request;
  end

endmodule

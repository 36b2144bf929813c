// =============================================================================
// mash111.sv            pipelined 20-bit MASH 1-1-1 modulator
// =============================================================================

`timescale 1ns/1ps

module mash111 (
  input  logic               clk_div,
  input  logic               rst_n,
  input  logic               advance,
  input  logic        [19:0] fraction,
  output logic signed [3:0]  offset
);

  // ---------------------------------------------------------------------------
  // Accumulators
  // ---------------------------------------------------------------------------

  // Stages 2 and 3 add the previous stage's registered residue, so every
  // stage holds one 20-bit add and each stage lags the one before by a clock.
  logic [19:0] residue1, residue2, residue3;
  logic        carry1, carry2, carry3;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      {carry1, residue1} <= '0;
      {carry2, residue2} <= '0;
      {carry3, residue3} <= '0;
    end else if (advance) begin
      {carry1, residue1} <= {1'b0, residue1} + {1'b0, fraction};
      {carry2, residue2} <= {1'b0, residue2} + {1'b0, residue1};
      {carry3, residue3} <= {1'b0, residue3} + {1'b0, residue2};
    end
  end

  // ---------------------------------------------------------------------------
  // Carry alignment
  // ---------------------------------------------------------------------------

  logic [1:0] carry1_delay;
  logic [1:0] carry2_delay;
  logic [1:0] carry3_delay;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      carry1_delay <= '0;
      carry2_delay <= '0;
      carry3_delay <= '0;
    end else if (advance) begin
      carry1_delay <= {carry1_delay[0], carry1};
      carry2_delay <= {carry2_delay[0], carry2};
      carry3_delay <= {carry3_delay[0], carry3};
    end
  end

  // ---------------------------------------------------------------------------
  // Noise cancellation
  // ---------------------------------------------------------------------------

  // y = c1(n-2) + c2(n-1) - c2(n-2) + c3(n) - 2 c3(n-1) + c3(n-2)
  logic signed [3:0] first_term, second_term, third_term;

  assign first_term  = {3'b000, carry1_delay[1]};
  assign second_term = $signed({3'b000, carry2_delay[0]})
                     - $signed({3'b000, carry2_delay[1]});
  assign third_term  = $signed({3'b000, carry3})
                     - $signed({2'b00, carry3_delay[0], 1'b0})
                     + $signed({3'b000, carry3_delay[1]});

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      offset <= '0;
    else if (advance)
      offset <= first_term + second_term + third_term;
  end

endmodule

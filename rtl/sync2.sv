// =============================================================================
// sync2.sv              two-flop level synchroniser
// =============================================================================

`timescale 1ns/1ps

// Every bit is synchronised on its own, so a bus must be gray coded or held
// stable across the crossing.
module sync2 #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= RESET;
      q     <= RESET;
    end else begin
      stage <= d;
      q     <= stage;
    end
  end

endmodule

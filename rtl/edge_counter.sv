// =============================================================================
// edge_counter.sv       gray count of clk_div edges
// =============================================================================

`timescale 1ns/1ps

module edge_counter (
  input  logic       clk_div,
  input  logic       rst_n,
  output logic [7:0] count_gray
);

  logic [7:0] count;
  logic [7:0] count_next;

  assign count_next = count + 8'd1;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end
  end

endmodule

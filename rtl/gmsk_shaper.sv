// =============================================================================
// gmsk_shaper.sv        GMSK frequency word from the bit FIFO
// =============================================================================

`timescale 1ns/1ps

module gmsk_shaper (
  input  logic               clk_div,
  input  logic               rst_n,
  input  logic               modulation_on,
  input  logic               bit_ready,
  input  logic               bit_value,
  output logic               pop,
  output logic signed [11:0] word
);

  `include "gmsk_pulse.svh"

  localparam int CYCLES_PER_SAMPLE = 30;
  localparam int SAMPLES_PER_BIT   = 16;
  localparam int SPAN_BITS         = 4;

  // ---------------------------------------------------------------------------
  // Bit and sample timing
  // ---------------------------------------------------------------------------

  logic [4:0] cycle;
  logic [3:0] phase;
  logic       modulation_last;
  logic       burst_start;
  logic       bit_boundary;

  assign burst_start  = modulation_on && !modulation_last;
  assign bit_boundary = burst_start
                     || (cycle == 5'(CYCLES_PER_SAMPLE - 1) && phase == 4'(SAMPLES_PER_BIT - 1));
  assign pop          = bit_boundary && modulation_on && bit_ready;

  // A burst restarts the bit frame, so a bit loaded before modulation is
  // enabled goes out at once.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      cycle           <= '0;
      phase           <= '0;
      modulation_last <= 1'b0;
    end else begin
      modulation_last <= modulation_on;
      if (bit_boundary) begin
        cycle <= '0;
        phase <= '0;
      end else if (cycle == 5'(CYCLES_PER_SAMPLE - 1)) begin
        cycle <= '0;
        phase <= phase + 4'd1;
      end else begin
        cycle <= cycle + 5'd1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Symbol history
  // ---------------------------------------------------------------------------

  // Each symbol is {active, negative}. An inactive symbol weighs zero, which
  // is what goes in when modulation is off or the FIFO is empty.
  logic [1:0] symbol [SPAN_BITS];

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < SPAN_BITS; k++)
        symbol[k] <= 2'b00;
    end else if (bit_boundary) begin
      symbol[0] <= pop ? {1'b1, !bit_value} : 2'b00;
      for (int k = 1; k < SPAN_BITS; k++)
        symbol[k] <= symbol[k-1];
    end
  end

  // ---------------------------------------------------------------------------
  // Pulse sum
  // ---------------------------------------------------------------------------

  // One table read a cycle: terms k = 0 to 3 are summed in cycles 1 to 4 of
  // every sample, and the word is loaded in cycle 5.
  logic signed [11:0] pulse_value;
  logic signed [12:0] term;
  logic signed [12:0] sum;
  logic        [1:0]  term_index;
  logic        [1:0]  term_symbol;

  assign term_index  = 2'(cycle - 5'd1);
  assign term_symbol = symbol[term_index];
  assign pulse_value = gmsk_pulse({term_index, phase});
  assign term        = !term_symbol[1] ? 13'sd0
                     : term_symbol[0]  ? -13'(pulse_value)
                     :                    13'(pulse_value);

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      sum  <= '0;
      word <= '0;
    end else begin
      if (cycle == 5'd1)
        sum <= term;
      else if (cycle >= 5'd2 && cycle <= 5'd4)
        sum <= sum + term;
      if (cycle == 5'd5)
        word <= sum[11:0];
    end
  end

endmodule

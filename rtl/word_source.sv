// =============================================================================
// word_source.sv        datapath word and known MASH phase on clk_div
// =============================================================================

`timescale 1ns/1ps

module word_source #(
  parameter int WORD_BITS = 19
) (
  input  logic                        clk_div,
  input  logic                        rst_n,
  input  logic                        hold,
  input  logic                        search,
  input  logic                        training,
  input  logic signed [11:0]          shaped_word,
  input  logic        [4:0]           n_int,
  input  logic        [19:0]          n_frac,
  input  logic        [3:0]           modulus,
  output logic signed [WORD_BITS-1:0] word,
  output logic                        offset_applied,
  output logic                        pattern_applied,
  output logic        [23:0]          phase_launch,
  output logic                        negative_launch
);

  // Half a nominal band step, 16.5 MHz at the oscillator.
  localparam int SEARCH_OFFSET = 133000;
  localparam int PATTERN_PEAK  = 1092;
  localparam int HALF_PERIOD   = 325;

  // The modulus set on edge k carries the total sampled on edge k - 6 and
  // enters the phase sum on edge k + 1. A pattern value reaches the word
  // register one edge before the datapath samples it, and the launch adds one
  // more edge, so its sign is taken nine counts late.
  localparam int TOTAL_DELAY   = 7;
  localparam int SIGN_DELAY    = 9;
  localparam int LEAK_SHIFT    = 8;

  logic advance;

  assign advance = !hold;

  // ---------------------------------------------------------------------------
  // Training pattern
  // ---------------------------------------------------------------------------

  logic [9:0] pattern_count;
  logic [9:0] pattern_at_divider;
  logic       pattern_high;
  logic       pattern_negative;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      pattern_count <= '0;
    else if (!training)
      pattern_count <= '0;
    else if (advance)
      pattern_count <= (pattern_count == 10'(2 * HALF_PERIOD - 1)) ? 10'd0 : pattern_count + 10'd1;
  end

  assign pattern_high       = pattern_count < 10'(HALF_PERIOD);
  assign pattern_at_divider = (pattern_count >= 10'(SIGN_DELAY))
                            ? pattern_count - 10'(SIGN_DELAY)
                            : pattern_count + 10'(2 * HALF_PERIOD - SIGN_DELAY);

  // The pattern's phase is a triangle, lowest at the start of the high half
  // and crossing zero half-way through each half.
  assign pattern_negative = !(pattern_at_divider >= 10'(HALF_PERIOD / 2 + 1)
                           && pattern_at_divider <= 10'(HALF_PERIOD + HALF_PERIOD / 2));

  // ---------------------------------------------------------------------------
  // Word select
  // ---------------------------------------------------------------------------

  // The flags follow the word register, so the DAC path never takes a word
  // under the other source's setting.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      word            <= '0;
      offset_applied  <= 1'b0;
      pattern_applied <= 1'b0;
    end else if (advance) begin
      offset_applied  <= search;
      pattern_applied <= training && !search;
      if (search)
        word <= WORD_BITS'(SEARCH_OFFSET);
      else if (training)
        word <= pattern_high ? WORD_BITS'(PATTERN_PEAK) : -WORD_BITS'(PATTERN_PEAK);
      else
        word <= WORD_BITS'(shaped_word);
    end
  end

  // ---------------------------------------------------------------------------
  // Known MASH phase
  // ---------------------------------------------------------------------------

  // Running sum of 16 + P less the total that produced it, in 2^-20
  // oscillator cycles. It wraps at 24 bits, which is far beyond the MASH
  // swing, and it starts from the datapath's own reset total of 27.0.
  logic [24:0] total_line [TOTAL_DELAY];
  logic [23:0] phase;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < TOTAL_DELAY; i++)
        total_line[i] <= 25'(27) << 20;
      phase <= '0;
    end else if (advance) begin
      total_line[0] <= {n_int, n_frac} + 25'(word);
      for (int i = 1; i < TOTAL_DELAY; i++)
        total_line[i] <= total_line[i-1];
      phase <= phase + (24'({4'd1, modulus}) << 20) - total_line[TOTAL_DELAY-1][23:0];
    end
  end

  // ---------------------------------------------------------------------------
  // Burst reference
  // ---------------------------------------------------------------------------

  // During bursts the correlator uses the sign of a leaky integral of the
  // shaped word, a zero-mean stand-in for the modulation phase.
  logic signed [23:0] data_phase;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      data_phase <= '0;
    else if (advance)
      data_phase <= data_phase + 24'(shaped_word) - (data_phase >>> LEAK_SHIFT);
  end

  // ---------------------------------------------------------------------------
  // Launch to clk_ref
  // ---------------------------------------------------------------------------

  // Launched on the falling edge, so in lock clk_ref samples them half a
  // period away from any change.
  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      phase_launch    <= '0;
      negative_launch <= 1'b0;
    end else begin
      phase_launch    <= phase;
      negative_launch <= training ? pattern_negative : data_phase[23];
    end
  end

endmodule

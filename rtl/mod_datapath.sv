// =============================================================================
// mod_datapath.sv       two-point modulation datapath on clk_div
// =============================================================================

`timescale 1ns/1ps

// A 19-bit word reaches +/-262,143 steps (32.5 MHz at the oscillator), enough
// for half a band step during band search as well as the GMSK peak.
module mod_datapath #(
  parameter int WORD_BITS = 19
) (
  input  logic                        clk_div,
  input  logic                        rst_n,
  input  logic                        hold,
  input  logic                        enable,
  input  logic                        highpass_enable,
  input  logic        [4:0]           n_int,
  input  logic        [19:0]          n_frac,
  input  logic signed [WORD_BITS-1:0] word,
  input  logic        [2:0]           dac_delay,
  output logic        [3:0]           modulus,
  output logic signed [8:0]           dac_code,
  output logic                        n_clipped,
  output logic                        dac_clipped
);

  localparam int TOTAL_BITS = 27;

  // The N path leaves reset at 27.0 (P = 11), so the divider sees a mid-band
  // modulus while the pipeline fills.
  localparam logic signed [TOTAL_BITS-1:0] TOTAL_RESET = 27 <<< 20;
  localparam logic signed [TOTAL_BITS-1:0] TOTAL_LOW   = 19 <<< 20;
  localparam logic signed [TOTAL_BITS-1:0] TOTAL_HIGH  = (28 <<< 20) - 1;

  localparam int DAC_FULL_SCALE = 255;
  localparam int DAC_STAGES     = 7;

  // hold stalls every register, which freezes the MASH state while the
  // reference is lost.
  logic advance;

  assign advance = !hold;

  // ---------------------------------------------------------------------------
  // Word into the whole N
  // ---------------------------------------------------------------------------

  // n_int, n_frac and dac_delay come from clk_ref registers without a
  // handshake. They must change only while the loop is open or modulation is
  // off. A torn value is still clamped below, so the modulus stays legal.
  logic signed [WORD_BITS-1:0]  word_gated;
  logic signed [TOTAL_BITS-1:0] total;

  assign word_gated = enable ? word : '0;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      total <= TOTAL_RESET;
    else if (advance)
      total <= $signed({2'b00, n_int, n_frac}) + TOTAL_BITS'(word_gated);
  end

  // ---------------------------------------------------------------------------
  // Range clamp and split
  // ---------------------------------------------------------------------------

  // An integer part of 19 to 27 plus the MASH swing of -3 to +4 keeps the
  // chain inside 16 to 31. Anything outside is clamped and flagged.
  logic signed [TOTAL_BITS-1:0] total_clamped;
  logic        [4:0]            integer_part;
  logic        [19:0]           fraction_part;

  always_comb begin
    if (total < TOTAL_LOW)
      total_clamped = TOTAL_LOW;
    else if (total > TOTAL_HIGH)
      total_clamped = TOTAL_HIGH;
    else
      total_clamped = total;
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      integer_part  <= 5'd27;
      fraction_part <= '0;
      n_clipped     <= 1'b0;
    end else if (advance) begin
      integer_part  <= total_clamped[24:20];
      fraction_part <= total_clamped[19:0];
      n_clipped     <= (total != total_clamped);
    end
  end

  // ---------------------------------------------------------------------------
  // MASH on the fraction
  // ---------------------------------------------------------------------------

  logic signed [3:0] mash_offset;

  mash111 mash (
    .clk_div  (clk_div),
    .rst_n    (rst_n),
    .advance  (advance),
    .fraction (fraction_part),
    .offset   (mash_offset)
  );

  // ---------------------------------------------------------------------------
  // Integer alignment and modulus
  // ---------------------------------------------------------------------------

  // Four stages match the MASH latency plus its input sample, so the integer
  // and fractional parts of one sample meet at the modulus register.
  logic        [4:0] integer_delay [4];
  logic signed [5:0] modulus_sum;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 4; i++)
        integer_delay[i] <= 5'd27;
    end else if (advance) begin
      integer_delay[0] <= integer_part;
      for (int i = 1; i < 4; i++)
        integer_delay[i] <= integer_delay[i-1];
    end
  end

  assign modulus_sum = $signed({1'b0, integer_delay[3]}) + mash_offset;

  // modulus is a register, so it moves only on the rising edge of clk_div.
  // The divider must load it in a window after that edge, never before it.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      modulus <= 4'd11;
    else if (advance)
      modulus <= modulus_sum[3:0];
  end

  // ---------------------------------------------------------------------------
  // DAC code path
  // ---------------------------------------------------------------------------

  // A word sampled on one edge reaches modulus six edges later and dac_code
  // dac_delay edges later, so dac_delay sets the lead of the high-pass point.

  logic signed [WORD_BITS-4:0] word_shifted;
  logic                        dac_over;
  logic                        dac_under;
  logic signed [8:0]           dac_head;
  logic signed [8:0]           dac_line [DAC_STAGES];
  logic        [2:0]           dac_delay_q;

  assign word_shifted = word_gated >>> 3;
  assign dac_over     = word_shifted >  DAC_FULL_SCALE;
  assign dac_under    = word_shifted < -DAC_FULL_SCALE;

  assign dac_head = !highpass_enable ? 9'sd0
                  : dac_over         ? 9'(DAC_FULL_SCALE)
                  : dac_under        ? -9'(DAC_FULL_SCALE)
                  :                    word_shifted[8:0];

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      dac_delay_q <= '0;
      dac_clipped <= 1'b0;
      for (int i = 0; i < DAC_STAGES; i++)
        dac_line[i] <= '0;
    end else if (advance) begin
      dac_delay_q <= dac_delay;
      dac_clipped <= highpass_enable && (dac_over || dac_under);
      dac_line[0] <= dac_head;
      for (int i = 1; i < DAC_STAGES; i++)
        dac_line[i] <= dac_line[i-1];
    end
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      dac_code <= '0;
    else if (advance)
      dac_code <= (dac_delay_q == 3'd0) ? dac_head : dac_line[dac_delay_q - 3'd1];
  end

endmodule

// =============================================================================
// lms_trim.sv           windowed sign-sign gain trim on clk_ref
// =============================================================================

`timescale 1ns/1ps

module lms_trim (
  input  logic        clk_ref,
  input  logic        rst_n,

  input  logic        training,
  input  logic        begin_training,
  input  logic        tracking,
  input  logic        lead,
  input  logic [23:0] phase_launch,
  input  logic        negative_launch,
  input  logic [22:0] window,

  input  logic [4:0]  n_int,
  input  logic [19:0] n_frac,
  input  logic        channel_write,
  input  logic [3:0]  band,
  input  logic        trim_write,
  input  logic [6:0]  trim_write_code,
  input  logic        trim_write_valid,
  input  logic        clear_out_of_range,

  output logic [6:0]  code,
  output logic        trim_valid,
  output logic [3:0]  trim_band,
  output logic        trained,
  output logic        out_of_range,
  output logic        scaling
);

  localparam int OFFSET_CYCLES   = 32768;
  localparam int OFFSET_STEP     = 1024;
  localparam int FIRST_STEP      = 16;
  localparam int FINAL_DECISIONS = 8;

  // ---------------------------------------------------------------------------
  // Crossing from clk_div
  // ---------------------------------------------------------------------------

  // phase_launch and negative_launch change on the falling clk_div edge. The
  // trim runs only in lock, where that edge is half a period from clk_ref.
  // lead on the same clk_ref edge is the comparison of the divider edge whose
  // phase is sampled here.
  logic [23:0] phase_sample;
  logic        negative_sample;
  logic        lead_sample;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      phase_sample    <= '0;
      negative_sample <= 1'b0;
      lead_sample     <= 1'b0;
    end else begin
      phase_sample    <= phase_launch;
      negative_sample <= negative_launch;
      lead_sample     <= lead;
    end
  end

  // ---------------------------------------------------------------------------
  // Static offset tracker
  // ---------------------------------------------------------------------------

  // offset follows the known phase at which lead turns over. It starts from
  // the present phase and runs alone for OFFSET_CYCLES, long enough to move
  // 0.6 oscillator cycles.
  logic        [23:0] offset;
  logic signed [23:0] distance;
  logic               predicted;
  logic               running;
  logic        [23:0] magnitude;

  assign running   = training || tracking;
  assign distance  = phase_sample - offset;
  assign predicted = distance > 24'sd0;
  assign magnitude = distance[23] ? 24'(-distance) : 24'(distance);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      offset <= '0;
    else if (begin_training)
      offset <= phase_sample;
    else if (running) begin
      if (lead_sample && !predicted)
        offset <= offset - 24'(OFFSET_STEP);
      else if (!lead_sample && predicted)
        offset <= offset + 24'(OFFSET_STEP);
    end
  end

  // ---------------------------------------------------------------------------
  // Correlation
  // ---------------------------------------------------------------------------

  logic [15:0]       settle;
  logic              settled;
  logic              within_window;
  logic              used;
  logic signed [9:0] contribution;
  logic signed [9:0] accumulator;
  logic [7:0]        used_count;
  logic              decide;

  assign settled       = settle == 16'(OFFSET_CYCLES - 1);
  assign within_window = magnitude <= {1'b0, window};
  assign used          = running && (settled || tracking) && within_window;

  // lead less the predicted sign, times the sign of the pattern's phase
  assign contribution = (lead_sample == predicted) ? 10'sd0
                      : ((lead_sample ^ negative_sample) ? 10'sd1 : -10'sd1);

  assign decide = used && used_count == 8'd255;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      settle      <= '0;
      accumulator <= '0;
      used_count  <= '0;
    end else if (begin_training || !running) begin
      settle      <= '0;
      accumulator <= '0;
      used_count  <= '0;
    end else begin
      if (training && !settled)
        settle <= settle + 16'd1;
      if (used) begin
        used_count  <= used_count + 8'd1;
        accumulator <= decide ? 10'sd0 : accumulator + contribution;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Decisions
  // ---------------------------------------------------------------------------

  // Against the pattern's zero-mean phase, a high-pass gain that is short
  // leaves the divider edge late while that phase is positive, so a positive
  // sum raises the code. A gain that is too large makes the edge lag in the
  // first half of the positive half-period, not lead, and the sum goes
  // negative. The sum includes this cycle's contribution. On a change of
  // sign the step is halved before the move. A zero sum moves nothing and
  // does not count toward convergence.
  logic signed [9:0] total;
  logic              move_down;
  logic              move_up;
  logic              turned;
  logic [4:0]        step;
  logic [4:0]        step_used;
  logic              last_down;
  logic              moved_before;
  logic [3:0]        final_count;
  logic signed [4:0] final_net;
  logic signed [7:0] code_wide;
  logic signed [7:0] code_moved;
  logic              pushed_out;
  logic [6:0]        code_next;
  logic signed [4:0] net_after;
  logic [9:0]        final_sum;
  logic [9:0]        sum_after;
  logic [6:0]        final_mean;
  logic              decide_now;

  assign total      = accumulator + contribution;
  assign move_up    = total > 10'sd0;
  assign move_down  = total < 10'sd0;
  assign turned     = moved_before && (move_down != last_down) && (move_down || move_up);
  assign step_used  = (turned && step != 5'd1) ? step >> 1 : step;
  assign code_wide  = $signed({1'b0, code});
  assign code_moved = move_down ? code_wide - $signed({3'b000, step_used})
                    : move_up   ? code_wide + $signed({3'b000, step_used})
                    :             code_wide;
  assign pushed_out = (move_down && code == 7'd0) || (move_up && code == 7'd127);
  assign code_next  = (code_moved < 8'sd0)   ? 7'd0
                    : (code_moved > 8'sd127) ? 7'd127
                    :                          code_moved[6:0];
  assign net_after  = final_net + (move_up ? 5'sd1 : move_down ? -5'sd1 : 5'sd0);
  assign sum_after  = final_sum + 10'(code_next);
  assign final_mean = 7'((sum_after + 10'(FINAL_DECISIONS / 2)) >> $clog2(FINAL_DECISIONS));

  // A trim has converged after FINAL_DECISIONS decisions at step 1 that net
  // at most two codes. It then keeps the mean of those decisions' codes,
  // halves up, because the last code alone dithers a code or two about the
  // match. After that only burst tracking makes decisions.
  assign decide_now = decide && (tracking || !trained);

  // ---------------------------------------------------------------------------
  // Channel scaling
  // ---------------------------------------------------------------------------

  // gain = (code + 63.5) (N_cal / N)^3, code = round(gain - 63.5), halves up.
  // Worked as q = N_cal / N in Q2.22 by long division of N_cal 2^22, with
  // the low zeros shifted in behind N_cal, then q^2, q^3 and
  // (2 code + 127) q^3 by a shift-and-add multiplier, one bit a cycle.
  localparam logic [1:0] SCALE_IDLE     = 2'd0;
  localparam logic [1:0] SCALE_DIVIDE   = 2'd1;
  localparam logic [1:0] SCALE_MULTIPLY = 2'd2;
  localparam logic [1:0] SCALE_ROUND    = 2'd3;

  logic [1:0]  scale_state;
  logic [5:0]  scale_count;
  logic [1:0]  product_index;
  logic [24:0] channel_now;
  logic [24:0] channel_trained;
  logic [6:0]  code_trained;
  logic [24:0] dividend;
  logic [25:0] remainder;
  logic [25:0] remainder_shifted;
  logic [23:0] quotient;
  logic [47:0] multiplicand;
  logic [23:0] multiplier;
  logic [47:0] product;
  logic [47:0] product_next;
  logic signed [25:0] code_scaled;

  assign channel_now       = {n_int, n_frac};
  assign remainder_shifted = {remainder[24:0], dividend[24]};
  assign product_next      = multiplier[0] ? product + multiplicand : product;
  assign scaling           = scale_state != SCALE_IDLE;
  assign code_scaled       = $signed(product[47:22]) - 26'sd126;

  // ---------------------------------------------------------------------------
  // Code, step and flags
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      code            <= 7'd42;
      code_trained    <= 7'd42;
      channel_trained <= 25'(27) << 20;
      trim_valid      <= 1'b0;
      trim_band       <= '0;
      trained         <= 1'b0;
      out_of_range    <= 1'b0;
      step            <= 5'(FIRST_STEP);
      last_down       <= 1'b0;
      moved_before    <= 1'b0;
      final_count     <= '0;
      final_net       <= '0;
      final_sum       <= '0;
      scale_state     <= SCALE_IDLE;
      scale_count     <= '0;
      product_index   <= '0;
      dividend        <= '0;
      remainder       <= '0;
      quotient        <= '0;
      multiplicand    <= '0;
      multiplier      <= '0;
      product         <= '0;
    end else begin
      if (clear_out_of_range)
        out_of_range <= 1'b0;

      // forced code
      if (trim_write) begin
        code         <= trim_write_code;
        code_trained <= trim_write_code;
        trim_valid   <= trim_write_valid;
        step         <= trim_write_valid ? 5'd1 : 5'(FIRST_STEP);
        if (trim_write_valid) begin
          channel_trained <= channel_now;
          trim_band       <= band;
        end
      end

      // training start
      else if (begin_training) begin
        trim_valid   <= 1'b0;
        trained      <= 1'b0;
        out_of_range <= 1'b0;
        step         <= 5'(FIRST_STEP);
        moved_before <= 1'b0;
        final_count  <= '0;
        final_net    <= '0;
        final_sum    <= '0;
      end

      // decision
      else if (decide_now) begin
        if (pushed_out) begin
          out_of_range <= 1'b1;
          trim_valid   <= 1'b0;
          trained      <= training;
        end else if (move_down || move_up) begin
          code         <= code_next;
          step         <= step_used;
          last_down    <= move_down;
          moved_before <= 1'b1;
        end

        if (!pushed_out && training && step_used == 5'd1 && (move_up || move_down)) begin
          if (final_count == 4'(FINAL_DECISIONS - 1)) begin
            final_count <= '0;
            final_net   <= '0;
            final_sum   <= '0;
            if (net_after >= -5'sd2 && net_after <= 5'sd2) begin
              code            <= final_mean;
              trained         <= 1'b1;
              trim_valid      <= 1'b1;
              trim_band       <= band;
              channel_trained <= channel_now;
              code_trained    <= final_mean;
            end
          end else begin
            final_count <= final_count + 4'd1;
            final_net   <= net_after;
            final_sum   <= sum_after;
          end
        end

        if (!pushed_out && tracking) begin
          channel_trained <= channel_now;
          code_trained    <= code_next;
        end
      end

      // scaling for a new channel
      case (scale_state)
        SCALE_IDLE: begin
          if (channel_write && trim_valid && !trim_write) begin
            scale_state <= SCALE_DIVIDE;
            scale_count <= '0;
            dividend    <= channel_trained;
            remainder   <= '0;
            quotient    <= '0;
          end
        end

        SCALE_DIVIDE: begin
          dividend    <= dividend << 1;
          scale_count <= scale_count + 6'd1;
          if (remainder_shifted >= {1'b0, channel_now}) begin
            remainder <= remainder_shifted - {1'b0, channel_now};
            quotient  <= {quotient[22:0], 1'b1};
          end else begin
            remainder <= remainder_shifted;
            quotient  <= {quotient[22:0], 1'b0};
          end
          if (scale_count == 6'd46) begin
            scale_state   <= SCALE_MULTIPLY;
            scale_count   <= '0;
            product_index <= 2'd0;
            product       <= '0;
            multiplicand  <= 48'({quotient[22:0], remainder_shifted >= {1'b0, channel_now}});
            multiplier    <= {quotient[22:0], remainder_shifted >= {1'b0, channel_now}};
          end
        end

        // q^2, then q^3, then (2 code + 127) q^3
        SCALE_MULTIPLY: begin
          product      <= product_next;
          multiplicand <= multiplicand << 1;
          multiplier   <= multiplier >> 1;
          scale_count  <= scale_count + 6'd1;
          if (scale_count == 6'd23) begin
            scale_count   <= '0;
            product_index <= product_index + 2'd1;
            product       <= '0;
            multiplicand  <= 48'(product_next[45:22]);
            multiplier    <= quotient;
            if (product_index == 2'd1)
              multiplier <= 24'({code_trained, 1'b0}) + 24'd127;
            if (product_index == 2'd2) begin
              product     <= product_next;
              scale_state <= SCALE_ROUND;
            end
          end
        end

        SCALE_ROUND: begin
          scale_state <= SCALE_IDLE;
          if (code_scaled < 26'sd0 || code_scaled > 26'sd255) begin
            out_of_range <= 1'b1;
            code         <= code_scaled < 26'sd0 ? 7'd0 : 7'd127;
          end else begin
            out_of_range <= 1'b0;
            code         <= code_scaled[7:1];
          end
        end

        default: scale_state <= SCALE_IDLE;
      endcase
    end
  end

endmodule

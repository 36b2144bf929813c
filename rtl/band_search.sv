// =============================================================================
// band_search.sv        successive approximation of the oscillator band
// =============================================================================

`timescale 1ns/1ps

module band_search (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       active,
  input  logic       begin_search,
  input  logic       lead,
  input  logic [7:0] count_gray,
  output logic [3:0] band,
  output logic       div_restart,
  output logic       done
);

  localparam int FLUSH_CYCLES  = 32;
  localparam int SETTLE_CYCLES = 32;
  localparam int COUNT_CYCLES  = 128;

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] FLUSH  = 3'd1;
  localparam logic [2:0] SETTLE = 3'd2;
  localparam logic [2:0] COUNT  = 3'd3;
  localparam logic [2:0] SAMPLE = 3'd4;
  localparam logic [2:0] DECIDE = 3'd5;

  // ---------------------------------------------------------------------------
  // clk_div edge count
  // ---------------------------------------------------------------------------

  // The gray count is sampled on the falling clk_ref edge and again on the
  // rising one. Near the target the clk_div edges sit close to the rising
  // clk_ref edges, so the falling-edge sample is clean, and elsewhere a
  // count that is one off does not change the decision.
  logic [7:0] count_fall;
  logic [7:0] count_rise;
  logic [7:0] count_binary;
  logic [7:0] count_start;
  logic [7:0] count_delta;

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      count_fall <= '0;
    else
      count_fall <= count_gray;
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      count_rise <= '0;
    else
      count_rise <= count_fall;
  end

  for (genvar i = 0; i < 8; i++) begin : gray_to_binary
    assign count_binary[i] = ^(count_rise >> i);
  end

  assign count_delta = count_binary - count_start;

  // ---------------------------------------------------------------------------
  // Trials
  // ---------------------------------------------------------------------------

  logic [2:0] state;
  logic [7:0] timer;
  logic [1:0] trial_bit;
  logic [3:0] chosen;
  logic       last_lead;
  logic       faster;

  // The divider is faster than the target plus half a step when more than
  // 128 of its edges fell in the window, or exactly 128 and its last edge came
  // before the reference edge.
  assign faster = count_delta > 8'(COUNT_CYCLES)
               || (count_delta == 8'(COUNT_CYCLES) && !last_lead);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      trial_bit   <= '0;
      chosen      <= '0;
      band        <= 4'd8;
      div_restart <= 1'b0;
      done        <= 1'b0;
      count_start <= '0;
      last_lead   <= 1'b0;
    end else if (!active) begin
      state       <= IDLE;
      div_restart <= 1'b0;
    end else if (begin_search) begin
      state       <= FLUSH;
      timer       <= '0;
      trial_bit   <= 2'd3;
      chosen      <= '0;
      div_restart <= 1'b0;
      done        <= 1'b0;
    end else begin
      case (state)
        FLUSH: begin
          timer <= timer + 8'd1;
          if (timer == 8'(FLUSH_CYCLES - 1)) begin
            state       <= SETTLE;
            timer       <= '0;
            band        <= chosen | (4'd1 << trial_bit);
            div_restart <= 1'b1;
          end
        end

        // clk_div is stopped here, so the start count is stable.
        SETTLE: begin
          timer <= timer + 8'd1;
          if (timer == 8'(SETTLE_CYCLES - 1)) begin
            state       <= COUNT;
            timer       <= '0;
            count_start <= count_binary;
            div_restart <= 1'b0;
          end
        end

        COUNT: begin
          timer <= timer + 8'd1;
          if (timer == 8'(COUNT_CYCLES - 1))
            state <= SAMPLE;
        end

        // lead now holds the comparison made on the last counted edge.
        SAMPLE: begin
          last_lead <= lead;
          state     <= DECIDE;
        end

        DECIDE: begin
          timer <= '0;
          if (!faster)
            chosen <= band;
          if (trial_bit == 2'd0) begin
            state <= IDLE;
            band  <= faster ? chosen : band;
            done  <= 1'b1;
          end else begin
            state       <= SETTLE;
            trial_bit   <= trial_bit - 2'd1;
            band        <= (faster ? chosen : band) | (4'd1 << (trial_bit - 2'd1));
            div_restart <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule

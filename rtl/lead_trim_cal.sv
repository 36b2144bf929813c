// =============================================================================
// lead_trim_cal.sv      lead delay trim against the calibration ring
// =============================================================================

`timescale 1ns/1ps

module lead_trim_cal (
  input  logic       clk_ref,
  input  logic       rst_n,

  input  logic       active,
  input  logic       begin_calibration,
  input  logic       cal_clk,

  output logic [4:0] trim,
  output logic       cal_enable,
  output logic       busy
);

  // The ring runs at the reference frequency when its stage delay is about
  // Tref/10, and then gives 65 edges in 64 reference cycles.
  localparam int RUN_CYCLES   = 64;
  localparam int TARGET_COUNT = 64;
  localparam int TRIM_RESET   = 16;

  localparam int RELEASE_PHASE = 3;
  localparam int RUN_PHASE     = 4;
  localparam int STOP_PHASE    = RUN_PHASE + RUN_CYCLES;
  localparam int SAMPLE_PHASE  = STOP_PHASE + 4;
  localparam int DECIDE_PHASE  = SAMPLE_PHASE + 1;

  // ---------------------------------------------------------------------------
  // Ring edge count
  // ---------------------------------------------------------------------------

  // The counter is cleared and released only while the ring is stopped, so
  // the clear never meets a cal_clk edge. The release waits three cycles
  // because a calibration restarted in the middle of a run leaves one last
  // ring edge in flight. The count saturates to keep a ring far too fast
  // from wrapping to a small count.
  logic       counter_released;
  logic [8:0] ring_count;

  always_ff @(posedge cal_clk or negedge counter_released) begin
    if (!counter_released)
      ring_count <= '0;
    else if (ring_count != '1)
      ring_count <= ring_count + 9'd1;
  end

  // ---------------------------------------------------------------------------
  // Successive approximation
  // ---------------------------------------------------------------------------

  // A ring cycle begun before the enable falls still ends in a rising edge,
  // up to two reference cycles later at the longest code at slow. The count
  // is therefore sampled four cycles after the stop, and it crosses into
  // clk_ref without a synchroniser because it is still by then. This path
  // is a false path for timing.
  logic [6:0] phase;
  logic [2:0] position;
  logic [8:0] count_sample;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      trim             <= 5'(TRIM_RESET);
      cal_enable       <= 1'b0;
      busy             <= 1'b0;
      counter_released <= 1'b0;
      phase            <= '0;
      position         <= 3'd4;
      count_sample     <= '0;
    end else if (begin_calibration) begin
      trim             <= 5'b10000;
      cal_enable       <= 1'b0;
      busy             <= 1'b1;
      counter_released <= 1'b0;
      phase            <= '0;
      position         <= 3'd4;
    end else if (!active || !busy) begin
      cal_enable       <= 1'b0;
      busy             <= 1'b0;
      counter_released <= 1'b0;
      phase            <= '0;
    end else begin
      phase <= phase + 7'd1;

      case (phase)
        7'(RELEASE_PHASE): counter_released <= 1'b1;
        7'(RUN_PHASE):     cal_enable       <= 1'b1;
        7'(STOP_PHASE):    cal_enable       <= 1'b0;
        7'(SAMPLE_PHASE):  count_sample     <= ring_count;

        // keep the bit while the ring is still fast
        7'(DECIDE_PHASE): begin
          counter_released <= 1'b0;
          phase            <= '0;
          if (count_sample <= 9'(TARGET_COUNT))
            trim[position] <= 1'b0;
          if (position == 3'd0)
            busy <= 1'b0;
          else begin
            position           <= position - 3'd1;
            trim[position - 1] <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule

// =============================================================================
// ref_loss_detector.sv  reference-loss flag and pump cut-off on clk_div
// =============================================================================

`timescale 1ns/1ps

module ref_loss_detector (
  input  logic clk_ref,
  input  logic rst_ref_n,
  input  logic clk_div,
  input  logic rst_div_n,
  input  logic lost_acknowledge,
  input  logic div_restart,
  input  logic pump_request,
  output logic ref_lost,
  output logic pump_enable
);

  // ---------------------------------------------------------------------------
  // Reference edge count
  // ---------------------------------------------------------------------------

  // A two-bit gray count rather than a toggle, because a clk_div period that
  // the MASH has stretched can hold two clk_ref edges, which a toggle would
  // hide.
  logic [1:0] ref_count;
  logic [1:0] ref_gray;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_count + 2'd1;
      ref_gray  <= (ref_count + 2'd1) ^ ((ref_count + 2'd1) >> 1);
    end
  end

  // ---------------------------------------------------------------------------
  // Edge watch on clk_div
  // ---------------------------------------------------------------------------

  logic [1:0] gray_div;
  logic [1:0] gray_last;
  logic       acknowledge_div;
  logic       edge_seen;
  logic       armed;
  logic       rearm_n;
  logic [1:0] fresh_cycles;
  logic [1:0] quiet_cycles;
  logic [1:0] quiet_next;

  sync2 #(.WIDTH(2)) count_sync (
    .clk   (clk_div),
    .rst_n (rst_div_n),
    .d     (ref_gray),
    .q     (gray_div)
  );

  sync2 acknowledge_sync (
    .clk   (clk_div),
    .rst_n (rst_div_n),
    .d     (lost_acknowledge),
    .q     (acknowledge_div)
  );

  assign edge_seen  = gray_div != gray_last;

  // Quiet detection without the synchroniser's latency. quiet_high counts
  // clk_div edges while clk_ref is high and is cleared while it is low,
  // quiet_low the other way round. One clk_ref phase (3.85 ns) never holds
  // two clk_div edges (5.5 ns at the least), so a set second flop means the
  // reference has stopped, high or low.
  logic [1:0] quiet_low;
  logic [1:0] quiet_high;
  logic       clear_low_n;
  logic       clear_high_n;
  logic       stopped;

  assign clear_low_n  = rst_div_n && clk_ref;
  assign clear_high_n = rst_div_n && !clk_ref;
  assign stopped      = quiet_low[1] || quiet_high[1];

  always_ff @(posedge clk_div or negedge clear_high_n) begin
    if (!clear_high_n)
      quiet_low <= '0;
    else
      quiet_low <= {quiet_low[0], 1'b1};
  end

  always_ff @(posedge clk_div or negedge clear_low_n) begin
    if (!clear_low_n)
      quiet_high <= '0;
    else
      quiet_high <= {quiet_high[0], 1'b1};
  end

  assign quiet_next = edge_seen ? 2'd0 : (quiet_cycles == 2'd3 ? 2'd3 : quiet_cycles + 2'd1);

  // Two quiet clk_div cycles are never seen with the reference running,
  // because two of the shortest clk_div periods (5.5 ns) exceed one reference
  // period even when the synchroniser takes an edge one cycle late.
  // ref_lost is held until the clk_ref side acknowledges it, so the
  // sequencer always sees the loss and restarts the divider.
  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      gray_last    <= '0;
      quiet_cycles <= '0;
      ref_lost     <= 1'b0;
    end else begin
      gray_last    <= gray_div;
      quiet_cycles <= quiet_next;
      if (armed && (quiet_next >= 2'd2 || stopped))
        ref_lost <= 1'b1;
      else if (acknowledge_div && edge_seen)
        ref_lost <= 1'b0;
    end
  end

  // clk_div stops while div_restart is high, which leaves a stale count in
  // the synchroniser. div_restart therefore disarms the detector
  // asynchronously, and it arms again on an edge seen three clk_div cycles
  // after the divider restarts. The same applies after reset. The release
  // of div_restart comes a whole divider period before the next clk_div edge.
  assign rearm_n = rst_div_n && !div_restart;

  always_ff @(posedge clk_div or negedge rearm_n) begin
    if (!rearm_n) begin
      fresh_cycles <= '0;
      armed        <= 1'b0;
    end else begin
      if (fresh_cycles != 2'd3)
        fresh_cycles <= fresh_cycles + 2'd1;
      armed <= armed || (fresh_cycles == 2'd3 && edge_seen);
    end
  end

  // ---------------------------------------------------------------------------
  // Pump cut-off
  // ---------------------------------------------------------------------------

  // Gated without a clk_ref register, because clk_ref is the clock that has
  // stopped.
  assign pump_enable = pump_request && !ref_lost && !(armed && stopped);

endmodule

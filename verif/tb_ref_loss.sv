// =============================================================================
// tb_ref_loss.sv        reference-loss flag and pump cut-off
// =============================================================================

`timescale 1ns/1ps

module tb_ref_loss;

  parameter  real DIV_PERIOD = 7.70;
  parameter  real DIV_DELAY  = 2.9;
  parameter  real DIV_SWING  = 1.1;
  localparam real REF_PERIOD = 7.69;

  logic clk_ref      = 1'b0;
  logic clk_div      = 1'b0;
  logic rst_n        = 1'b0;
  logic ref_running  = 1'b1;
  logic pump_request = 1'b1;
  logic rst_ref_n, rst_div_n;
  logic acknowledge;
  logic ref_lost;
  logic pump_enable;

  int passed = 0;
  int failed = 0;

  reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  // the clk_ref side's synchroniser, whose output is the acknowledge
  sync2 lost_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(ref_lost), .q(acknowledge));

  ref_loss_detector dut (
    .clk_ref          (clk_ref),
    .rst_ref_n        (rst_ref_n),
    .clk_div          (clk_div),
    .rst_div_n        (rst_div_n),
    .lost_acknowledge (acknowledge),
    .div_restart      (1'b0),
    .pump_request     (pump_request),
    .ref_lost         (ref_lost),
    .pump_enable      (pump_enable)
  );

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------

  realtime last_ref_edge;
  int      div_edges_since_ref = 0;

  initial begin
    forever begin
      #(REF_PERIOD / 2);
      if (ref_running) begin
        clk_ref = ~clk_ref;
        if (clk_ref) begin
          last_ref_edge       = $realtime;
          div_edges_since_ref = 0;
        end
      end
    end
  end

  // Each clk_div period moves by up to DIV_SWING either way, as the MASH
  // moves it in lock, and the mean stays DIV_PERIOD.
  int  div_seed = 3;
  real div_shift;

  initial begin
    #(DIV_DELAY);
    forever begin
      div_shift = DIV_SWING * (int'($urandom(div_seed) % 2001) - 1000) / 1000.0;
      clk_div = 1'b1;
      #((DIV_PERIOD + div_shift) / 2);
      clk_div = 1'b0;
      #((DIV_PERIOD + div_shift) / 2);
    end
  end

  always @(posedge clk_div)
    div_edges_since_ref++;

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok) passed++; else failed++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // ---------------------------------------------------------------------------
  // Watchers
  // ---------------------------------------------------------------------------

  int false_trips = 0;
  int gate_errors = 0;
  int early_clears = 0;
  bit watching_false = 1'b0;

  always @(posedge ref_lost)
    if (watching_false) false_trips++;

  always @(negedge ref_lost)
    if (rst_div_n && !acknowledge) early_clears++;

  // The detector's stop flag cuts the pump an edge before ref_lost is set.
  always @(pump_enable or pump_request or ref_lost or dut.stopped or dut.armed)
    #0 if (rst_div_n && pump_enable !== (pump_request && !ref_lost && !(dut.armed && dut.stopped)))
      gate_errors++;

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    int edges_to_cut;
    int stops;
    int worst;
    int recovered;

    repeat (4) @(posedge clk_div);
    rst_n = 1'b1;
    repeat (20) @(posedge clk_div);

    // reference running
    watching_false = 1'b1;
    repeat (20000) @(posedge clk_div);
    watching_false = 1'b0;
    verdict("no trip with the reference running", false_trips == 0 && !ref_lost,
            $sformatf("%0d trips in 20000 clk_div cycles of %0.2f ns +- %0.2f ns",
                      false_trips, DIV_PERIOD, DIV_SWING));

    // stops at several phases
    worst     = 0;
    stops     = 0;
    recovered = 0;
    for (int trial = 0; trial < 8; trial++) begin
      #(0.97 * trial);
      @(posedge clk_ref);
      ref_running = 1'b0;
      @(negedge pump_enable);
      edges_to_cut = div_edges_since_ref;
      if (edges_to_cut > worst) worst = edges_to_cut;
      stops++;
      #10us;
      if (!ref_lost || pump_enable) worst = 99;

      ref_running = 1'b1;
      repeat (30) @(posedge clk_div);
      if (!ref_lost && pump_enable) recovered++;
      repeat (100) @(posedge clk_div);
    end

    // Three edges bring the last toggle through the synchroniser and its edge
    // detector, and two quiet cycles follow.
    verdict("pump cut within two quiet clk_div cycles", stops == 8 && worst <= 5,
            $sformatf("pump_enable low on clk_div edge %0d after the last clk_ref edge at worst (limit 5), 8 stops held 10 us",
                      worst));
    verdict("release after acknowledge", recovered == 8 && early_clears == 0,
            $sformatf("%0d of 8 returns cleared ref_lost, %0d before the acknowledge", recovered, early_clears));
    verdict("pump gate", gate_errors == 0,
            $sformatf("%0d times pump_enable differed from pump_request, not ref_lost and not stopped", gate_errors));

    $display("ref_loss: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL ref_loss: time-out");
    $display("ref_loss: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule

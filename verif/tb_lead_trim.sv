// =============================================================================
// tb_lead_trim.sv       lead delay calibration against a ring model
// =============================================================================

`timescale 1ns/1ps

module tb_lead_trim;

  // The ring's period is Tref (1 + RING_SLOPE (code - RING_IDEAL)), so its
  // count over 64 reference cycles crosses 64 at RING_IDEAL. A RING_SLOPE
  // of 0 stops the ring altogether.
  parameter real RING_IDEAL = 12.4;
  parameter real RING_SLOPE = 0.03;

  localparam real REF_PERIOD = 1.0e9 / 130.0e6;
  localparam real RING_START = 0.3;

  logic       clk_ref           = 1'b0;
  logic       rst_n             = 1'b0;
  logic       active            = 1'b0;
  logic       begin_calibration = 1'b0;
  logic       cal_clk           = 1'b1;
  logic       ref_running       = 1'b1;
  logic [4:0] trim;
  logic       cal_enable;
  logic       busy;

  int passed = 0;
  int failed = 0;

  lead_trim_cal dut (
    .clk_ref           (clk_ref),
    .rst_n             (rst_n),
    .active            (active),
    .begin_calibration (begin_calibration),
    .cal_clk           (cal_clk),
    .trim              (trim),
    .cal_enable        (cal_enable),
    .busy              (busy)
  );

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok) passed++; else failed++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // ---------------------------------------------------------------------------
  // Reference and ring
  // ---------------------------------------------------------------------------

  initial forever begin
    #(REF_PERIOD / 2);
    if (ref_running) clk_ref = 1'b1;
    #(REF_PERIOD / 2);
    clk_ref = 1'b0;
  end

  function automatic real ring_period(input logic [4:0] code);
    return REF_PERIOD * (1.0 + RING_SLOPE * (code - RING_IDEAL));
  endfunction

  // The ring rests high. Each cycle begins with a fall a little after the
  // enable, and a cycle begun before the enable falls ends in a rise.
  int enable_high_cycles = 0;
  int ring_edges         = 0;

  always @(posedge clk_ref)
    if (cal_enable) enable_high_cycles++;

  always @(posedge cal_clk)
    ring_edges++;

  initial forever begin
    real period;
    @(posedge cal_enable);
    #(RING_START);
    while (cal_enable === 1'b1 && RING_SLOPE != 0.0) begin
      period = ring_period(trim);
      #(period / 2) cal_clk = 1'b0;
      #(period / 2) cal_clk = 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  task automatic calibrate(output int cycles);
    @(negedge clk_ref);
    begin_calibration = 1'b1;
    @(negedge clk_ref);
    begin_calibration = 1'b0;
    cycles = 1;
    while (busy && cycles < 2000) begin
      @(negedge clk_ref);
      cycles++;
    end
  endtask

  initial begin
    int         cycles;
    int         edges;
    int         best;
    int         slack;
    logic [4:0] code;

    repeat (3) @(posedge clk_ref);
    #1;
    verdict("reset", trim == 5'd16 && !cal_enable && !busy,
            $sformatf("trim %0d, cal_enable %b, busy %b", trim, cal_enable, busy));
    rst_n  = 1'b1;
    active = 1'b1;

    // one calibration, 5 trials of exactly 64 cycles each
    calibrate(cycles);
    slack = 0;
    if (RING_SLOPE == 0.0 || RING_IDEAL <= 0.0)
      best = 0;
    else if (RING_IDEAL >= 31.0)
      best = 31;
    else begin
      best  = $rtoi(RING_IDEAL);
      slack = 1;
    end
    verdict("calibrated code", !busy && int'(trim) >= best - slack && int'(trim) <= best + slack,
            $sformatf("code %0d for a ring at Tref at code %.2f, %0d cycles", trim, RING_IDEAL,
                      cycles));
    verdict("enable time", enable_high_cycles == 5 * 64,
            $sformatf("lead_cal high for %0d clk_ref cycles in 5 trials", enable_high_cycles));

    // the code holds while the reference is away
    code  = trim;
    edges = ring_edges;
    @(negedge clk_ref);
    ref_running = 1'b0;
    #5us;
    ref_running = 1'b1;
    repeat (300) @(posedge clk_ref);
    #1;
    verdict("code held", trim == code && ring_edges == edges && !cal_enable,
            $sformatf("code %0d then %0d, %0d ring edges after the end", code, trim,
                      ring_edges - edges));

    // dropping active cuts a run short and stops the ring
    @(negedge clk_ref);
    begin_calibration = 1'b1;
    @(negedge clk_ref);
    begin_calibration = 1'b0;
    repeat (30) @(negedge clk_ref);
    active = 1'b0;
    repeat (2) @(negedge clk_ref);
    verdict("abort", !busy && !cal_enable,
            $sformatf("busy %b, cal_enable %b two cycles after active fell", busy, cal_enable));
    active = 1'b1;
    calibrate(cycles);
    verdict("rerun", !busy && trim == code,
            $sformatf("code %0d after an abort and a new start, %0d before", trim, code));

    $display("lead_trim: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #1ms;
    $display("FAIL lead_trim: time-out");
    $display("lead_trim: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule

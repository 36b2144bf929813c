// =============================================================================
// tb_mode_switch.sv     mode change held until the word is near zero
// =============================================================================

`timescale 1ns/1ps

module tb_mode_switch;

  localparam int WORD_BITS = 19;

  logic                        clk_div = 1'b0;
  logic                        rst_n   = 1'b0;
  logic                        low_pass_request = 1'b0;
  logic signed [WORD_BITS-1:0] word = '0;
  logic                        low_pass;

  int passed = 0;
  int failed = 0;

  mode_switch #(.WORD_BITS(WORD_BITS)) dut (
    .clk_div          (clk_div),
    .rst_n            (rst_n),
    .low_pass_request (low_pass_request),
    .word             (word),
    .low_pass         (low_pass)
  );

  always #3.85 clk_div = ~clk_div;

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok) passed++; else failed++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // ---------------------------------------------------------------------------
  // Edge monitor
  // ---------------------------------------------------------------------------

  // Every change of mode must happen on an edge that sampled a word within
  // 200 steps of zero.
  int changes     = 0;
  int bad_changes = 0;
  int last_word;

  always @(posedge clk_div) begin
    logic mode_before;
    mode_before    = low_pass;
    last_word = word;
    #0.1;
    if (rst_n && low_pass !== mode_before) begin
      changes++;
      if (last_word > 200 || last_word < -200)
        bad_changes++;
    end
  end

  // Drives the word on falling edges and returns the edges until the mode
  // equals the request, or -1.
  task automatic hold_word(input int value, input int cycles, output int taken);
    taken = -1;
    for (int i = 0; i < cycles; i++) begin
      @(negedge clk_div);
      word = value;
      @(posedge clk_div);
      #0.2;
      if (taken < 0 && low_pass == low_pass_request)
        taken = i;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    int taken;
    int swing_taken;
    int crossing;
    real value;

    repeat (3) @(negedge clk_div);
    rst_n = 1'b1;

    // held far from zero
    hold_word(1092, 8, taken);
    low_pass_request = 1'b1;
    hold_word(1092, 400, taken);
    verdict("mode held at word 1092", taken < 0 && low_pass == 1'b0,
            $sformatf("mode %b after 400 cycles", low_pass));

    hold_word(201, 50, taken);
    verdict("mode held at word 201", taken < 0, $sformatf("mode %b", low_pass));

    hold_word(-201, 50, taken);
    verdict("mode held at word -201", taken < 0, $sformatf("mode %b", low_pass));

    hold_word(200, 5, taken);
    verdict("mode change at word 200", taken == 0,
            $sformatf("took %0d edges", taken));

    low_pass_request = 1'b0;
    hold_word(-1092, 100, taken);
    verdict("mode held at word -1092", taken < 0, $sformatf("mode %b", low_pass));

    hold_word(-200, 5, taken);
    verdict("mode change at word -200", taken == 0,
            $sformatf("took %0d edges", taken));

    // GMSK-like swing, the change lands on the zero crossing
    low_pass_request = 1'b1;
    swing_taken = -1;
    crossing    = -1;
    for (int i = 0; i < 1000; i++) begin
      @(negedge clk_div);
      value = 1092.0 * $cos(6.283185307179586 * i / 960.0);
      word  = $rtoi(value);
      if (crossing < 0 && word <= 200 && word >= -200)
        crossing = i;
      @(posedge clk_div);
      #0.2;
      if (swing_taken < 0 && low_pass == 1'b1)
        swing_taken = i;
    end
    verdict("mode change on the swing", swing_taken == crossing && crossing > 0,
            $sformatf("changed on cycle %0d, word first within 200 on cycle %0d",
                      swing_taken, crossing));

    verdict("mode changes only near zero", bad_changes == 0 && changes == 3,
            $sformatf("%0d changes, %0d with the word beyond 200", changes, bad_changes));

    $display("mode_switch: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

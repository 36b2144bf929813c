// =============================================================================
// tb_trim.sv            gain trim convergence and channel scaling
// =============================================================================

`timescale 1ns/1ps

module tb_trim;

  // PLANT_SIGN -1 turns the plant's gain error over, as an inverted trim
  // sign would, and the trim must then run out of range.
  parameter int PLANT_SIGN = 1;

  localparam real ONE         = 1048576.0;
  localparam int  MATCH_CODE  = 60;
  localparam real OFFSET      = 0.56;
  localparam real PER_CODE    = 0.0015;
  localparam real JITTER      = 0.004;
  localparam int  WINDOW      = 52429;
  localparam int  HALF_PERIOD = 325;

  logic        clk_ref   = 1'b0;
  logic        rst_n     = 1'b0;
  logic        training  = 1'b0;
  logic        begin_training = 1'b0;
  logic        lead      = 1'b0;
  logic [23:0] phase_launch = '0;
  logic        negative_launch = 1'b0;
  logic [4:0]  n_int     = 5'd26;
  logic [19:0] n_frac    = 20'd891290;
  logic        channel_write = 1'b0;
  logic        trim_write = 1'b0;
  logic [6:0]  trim_write_code = '0;
  logic        trim_write_valid = 1'b0;
  logic [6:0]  code;
  logic        trim_valid;
  logic [3:0]  trim_band;
  logic        trained;
  logic        out_of_range;
  logic        scaling;

  int passed = 0;
  int failed = 0;

  lms_trim dut (
    .clk_ref            (clk_ref),
    .rst_n              (rst_n),
    .training           (training),
    .begin_training     (begin_training),
    .tracking           (1'b0),
    .lead               (lead),
    .phase_launch       (phase_launch),
    .negative_launch    (negative_launch),
    .window             (23'(WINDOW)),
    .n_int              (n_int),
    .n_frac             (n_frac),
    .channel_write      (channel_write),
    .band               (4'd8),
    .trim_write         (trim_write),
    .trim_write_code    (trim_write_code),
    .trim_write_valid   (trim_write_valid),
    .clear_out_of_range (1'b0),
    .code               (code),
    .trim_valid         (trim_valid),
    .trim_band          (trim_band),
    .trained            (trained),
    .out_of_range       (out_of_range),
    .scaling            (scaling)
  );

  always #3.845 clk_ref = ~clk_ref;

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok) passed++; else failed++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // ---------------------------------------------------------------------------
  // Plant
  // ---------------------------------------------------------------------------

  // Each reference cycle has a known MASH phase (triangular, +-1 oscillator
  // cycle), and the divider edge sits at that phase less the static offset,
  // plus jitter, less the gain error times the pattern's zero-mean phase. A
  // code above the match makes the edge early while that phase is positive,
  // as the open-loop residual of the two points does.
  int  seed = 5;
  int  pattern_count = 0;
  real triangle;
  real known;
  real edge_time;

  function real gaussian();
    real sum;
    sum = 0.0;
    for (int i = 0; i < 12; i++)
      sum += $itor($urandom(seed) % 1000000) / 1000000.0;
    return sum - 6.0;
  endfunction

  always @(negedge clk_ref) begin
    known = ($itor($urandom(seed) % 1000000) + $itor($urandom(seed) % 1000000)) / 1000000.0 - 1.0;

    if (pattern_count < HALF_PERIOD)
      triangle = -1.0 + 2.0 * pattern_count / HALF_PERIOD;
    else
      triangle = 1.0 - 2.0 * (pattern_count - HALF_PERIOD) / HALF_PERIOD;
    pattern_count = (pattern_count + 1) % (2 * HALF_PERIOD);

    edge_time = known - OFFSET + JITTER * gaussian()
              - PLANT_SIGN * PER_CODE * (int'(code) - MATCH_CODE) * triangle;

    phase_launch    <= 24'($rtoi(known * ONE));
    negative_launch <= triangle < 0.0;
    lead            <= edge_time > 0.0;
  end

  // ---------------------------------------------------------------------------
  // Final block
  // ---------------------------------------------------------------------------

  // codes of the decisions at step 1 that count toward convergence
  int counted[$];

  always @(posedge clk_ref)
    if (training && dut.decide_now && !dut.pushed_out && dut.step_used == 5'd1
        && (dut.move_up || dut.move_down))
      counted.push_back(int'(dut.code_next));

  function automatic int block_mean();
    int sum;
    sum = 0;
    for (int i = counted.size() - 8; i < counted.size(); i++)
      sum += counted[i];
    return (sum + 4) / 8;
  endfunction

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------

  task automatic force_code(input int value, input bit valid);
    @(negedge clk_ref);
    trim_write       = 1'b1;
    trim_write_code  = 7'(value);
    trim_write_valid = valid;
    @(negedge clk_ref);
    trim_write       = 1'b0;
    trim_write_valid = 1'b0;
    @(negedge clk_ref);
  endtask

  task automatic train(output int cycles);
    @(negedge clk_ref);
    begin_training = 1'b1;
    training       = 1'b1;
    @(negedge clk_ref);
    begin_training = 1'b0;
    cycles = 0;
    while (!trained && cycles < 2000000) begin
      @(negedge clk_ref);
      cycles++;
    end
    training = 1'b0;
  endtask

  task automatic set_channel(input real n);
    longint total;
    total   = longint'(n * ONE + 0.5);
    @(negedge clk_ref);
    n_int   = 5'(total >> 20);
    n_frac  = 20'(total);
    channel_write = 1'b1;
    @(negedge clk_ref);
    channel_write = 1'b0;
    @(negedge clk_ref);
    while (scaling) @(negedge clk_ref);
  endtask

  function automatic int scaled_code(input int start, input real n_cal, input real n);
    real ratio;
    ratio = n_cal / n;
    return $rtoi($floor((start + 63.5) * ratio * ratio * ratio - 63.5 + 0.5));
  endfunction

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  int starts       [3] = '{0, 42, 127};
  int scale_starts [6] = '{0, 37, 74, 111, 20, 120};

  initial begin
    int  cycles;
    int  expected;
    int  start;
    real n_cal;
    real n_new;
    bit  ok;

    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;

    if (PLANT_SIGN > 0) begin
      foreach (starts[i]) begin
        force_code(starts[i], 1'b0);
        counted.delete();
        train(cycles);
        verdict($sformatf("trim from code %0d", starts[i]),
                trained && trim_valid && !out_of_range && code >= MATCH_CODE - 3 && code <= MATCH_CODE + 3,
                $sformatf("code %0d (match %0d), valid %b, out of range %b, %0d clk_ref cycles",
                          code, MATCH_CODE, trim_valid, out_of_range, cycles));
        verdict($sformatf("trim from code %0d keeps its last block's mean", starts[i]),
                counted.size() >= 8 && code == block_mean(),
                $sformatf("code %0d, mean of the last eight decisions %0d", code,
                          counted.size() >= 8 ? block_mean() : -1));
      end

      // channel scaling from a code trained at n_cal
      ok = 1'b1;
      for (int i = 0; i < 6; i++) begin
        start = scale_starts[i];
        n_cal = 26.3 + 0.23 * i;
        n_new = 27.46 - 0.2 * i;
        set_channel(n_cal);
        force_code(start, 1'b1);
        set_channel(n_new);
        n_cal = int'(dut.channel_trained) / ONE;
        n_new = int'({n_int, n_frac}) / ONE;
        expected = scaled_code(start, n_cal, n_new);
        if (expected < 0 || expected > 127) begin
          if (!out_of_range) ok = 1'b0;
        end else if (code != expected || out_of_range) begin
          ok = 1'b0;
        end
        $display("  scale code %3d from N %0.4f to %0.4f: %3d, expected %0d, out of range %b",
                 start, n_cal, n_new, code, expected, out_of_range);
      end
      verdict("trim scaled by (N_cal/N)^3", ok, "six channel pairs across 26.3 to 27.46");
    end else begin
      force_code(42, 1'b0);
      train(cycles);
      verdict("inverted plant runs out of range", trained && out_of_range && (code == 0 || code == 127),
              $sformatf("code %0d, out of range %b, %0d clk_ref cycles", code, out_of_range, cycles));
    end

    $display("trim: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

// =============================================================================
// tb_datapath.sv        self-checking testbench for the modulation datapath
// =============================================================================

`timescale 1ns/1ps

module tb_datapath;

  localparam int  WORD_BITS       = 19;
  parameter  int  WINDOW          = 1 << 16;
  localparam int  SHORT_WINDOW    = (WINDOW < 1 << 14) ? WINDOW : 1 << 14;
  localparam int  BLOCK           = 1024;
  localparam int  WARMUP          = 16;
  localparam int  MODULUS_LATENCY = 6;
  localparam int  HISTORY         = 16;
  localparam int  PEAK_WORD       = 1092;
  localparam int  SWING_PERIOD    = 4 * 480;
  localparam real ONE             = 1048576.0;

  localparam longint TOTAL_LOW   = 19 * 1048576;
  localparam longint TOTAL_HIGH  = 28 * 1048576 - 1;
  localparam longint RESET_TOTAL = 27 * 1048576;

  typedef enum {CONSTANT, SWING} shape_t;

  logic                        clk_div         = 1'b0;
  logic                        rst_n           = 1'b0;
  logic                        hold            = 1'b0;
  logic                        enable          = 1'b1;
  logic                        highpass_enable = 1'b1;
  logic        [4:0]           n_int           = 5'd27;
  logic        [19:0]          n_frac          = '0;
  logic signed [WORD_BITS-1:0] word            = '0;
  logic        [2:0]           dac_delay       = '0;
  logic        [3:0]           modulus;
  logic signed [8:0]           dac_code;
  logic                        n_clipped;
  logic                        dac_clipped;

  int passed = 0;
  int failed = 0;

  mod_datapath #(.WORD_BITS(WORD_BITS)) dut (
    .clk_div         (clk_div),
    .rst_n           (rst_n),
    .hold            (hold),
    .enable          (enable),
    .highpass_enable (highpass_enable),
    .n_int           (n_int),
    .n_frac          (n_frac),
    .word            (word),
    .dac_delay       (dac_delay),
    .modulus         (modulus),
    .dac_code        (dac_code),
    .n_clipped       (n_clipped),
    .dac_clipped     (dac_clipped)
  );

  always #3.85 clk_div = ~clk_div;

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  function automatic longint clamp_total(longint total);
    if (total < TOTAL_LOW)  return TOTAL_LOW;
    if (total > TOTAL_HIGH) return TOTAL_HIGH;
    return total;
  endfunction

  function automatic int expected_dac(int value);
    int shifted;
    shifted = value >>> 3;
    if (shifted > 255)  return 255;
    if (shifted < -255) return -255;
    return shifted;
  endfunction

  function automatic int swing(int peak, int cycle);
    real value;
    value = peak * $sin(6.283185307179586 * (cycle % SWING_PERIOD) / SWING_PERIOD);
    return (value >= 0.0) ? $rtoi(value + 0.5) : -$rtoi(-value + 0.5);
  endfunction

  // ---------------------------------------------------------------------------
  // One burst
  // ---------------------------------------------------------------------------

  // Inputs change on the falling edge and outputs are read there, so history
  // slot k holds what the rising edge k sampled. The mean is held to 1e-4, or
  // to 4/window where a short window makes the MASH residue larger. The accumulated phase
  // sum(16 + P - total), counted from reset, is a second difference of the
  // last MASH residue, so it stays inside +/-2 divider steps and averages to
  // zero. A wrap or an integer part out of step with the fraction shifts it
  // by whole steps. The pipeline leaves reset as if it had seen N = 27.0.
  task automatic run_case(input string  name,
                          input int     channel_int,
                          input int     channel_frac,
                          input shape_t shape,
                          input int     level,
                          input int     delay,
                          input int     window,
                          input bit     garbled);
    longint total_history [HISTORY];
    int     word_history  [HISTORY];
    bit     clip_history  [HISTORY];
    longint sum_modulus;
    longint sum_expected;
    longint block_sum;
    longint phase;
    longint phase_peak;
    longint phase_sum;
    longint total;
    int     value;
    int     ratio;
    int     lowest;
    int     highest;
    int     dac_errors;
    int     flag_errors;
    int     block_errors;
    int     unknowns;
    int     any_dac_clip;
    int     any_n_clip;
    real    channel;
    real    mean;
    real    expected_mean;
    real    error;
    real    block_mean;
    real    block_worst;
    real    phase_mean;
    real    tolerance;
    bit     ok;

    channel      = channel_int + channel_frac / ONE;
    sum_modulus  = 0;
    sum_expected = 0;
    block_sum    = 0;
    phase        = 0;
    phase_peak   = 0;
    phase_sum    = 0;
    lowest       = 99;
    highest      = -99;
    dac_errors   = 0;
    flag_errors  = 0;
    block_errors = 0;
    unknowns     = 0;
    any_dac_clip = 0;
    any_n_clip   = 0;
    block_worst  = 0.0;

    // reset with the channel applied
    @(negedge clk_div);
    rst_n     = 1'b0;
    n_int     = channel_int[4:0];
    n_frac    = channel_frac[19:0];
    dac_delay = delay[2:0];
    word      = '0;
    for (int k = 0; k < HISTORY; k++) begin
      total_history[k] = RESET_TOTAL;
      word_history[k]  = 0;
      clip_history[k]  = 1'b0;
    end
    repeat (3) @(negedge clk_div);
    rst_n = 1'b1;

    // burst
    for (int cycle = 0; cycle < WARMUP + window; cycle++) begin
      int slot;
      int modulus_slot;
      int dac_slot;

      slot         = cycle % HISTORY;
      modulus_slot = (cycle - MODULUS_LATENCY + HISTORY) % HISTORY;
      dac_slot     = (cycle - delay + HISTORY) % HISTORY;

      value = (shape == SWING) ? swing(level, cycle) : level;
      word  = value;
      total = longint'(channel_int) * 1048576 + channel_frac + (enable ? value : 0);
      total_history[slot] = clamp_total(total);
      word_history[slot]  = (enable && highpass_enable) ? value : 0;
      clip_history[slot]  = (clamp_total(total) != total);

      @(negedge clk_div);
      if ((^{modulus, dac_code, n_clipped, dac_clipped}) === 1'bx) begin
        unknowns++;
        continue;
      end

      ratio  = 16 + int'(modulus);
      phase += longint'(ratio) * 1048576 - total_history[modulus_slot];
      if (phase > phase_peak)  phase_peak = phase;
      if (-phase > phase_peak) phase_peak = -phase;

      if (cycle < WARMUP)
        continue;

      sum_modulus  += ratio;
      sum_expected += total_history[modulus_slot];
      phase_sum    += phase;
      if (ratio < lowest)      lowest     = ratio;
      if (ratio > highest)     highest    = ratio;

      if (dac_code != expected_dac(word_history[dac_slot]))
        dac_errors++;
      if (dac_clipped) any_dac_clip++;
      if (n_clipped)   any_n_clip++;
      if (n_clipped != clip_history[(cycle - 1 + HISTORY) % HISTORY])
        flag_errors++;

      block_sum += ratio;
      if ((cycle - WARMUP) % BLOCK == BLOCK - 1) begin
        block_mean = block_sum / real'(BLOCK);
        if ((block_mean - channel > block_worst))  block_worst = block_mean - channel;
        if ((channel - block_mean > block_worst))  block_worst = channel - block_mean;
        if (!garbled && (block_mean - channel > 0.01 || channel - block_mean > 0.01))
          block_errors++;
        block_sum = 0;
      end
    end

    mean          = sum_modulus / real'(window);
    expected_mean = sum_expected / real'(window) / ONE;
    error         = mean - expected_mean;
    phase_mean    = phase_sum / real'(window) / ONE;
    tolerance     = (4.0 / window > 1.0e-4) ? 4.0 / window : 1.0e-4;

    if (unknowns != 0)
      $display("     %0d samples with unknown outputs", unknowns);
    ok = (unknowns == 0) && (dac_errors == 0) && (flag_errors == 0)
      && (error < tolerance) && (error > -tolerance)
      && (phase_peak < 2 * 1048576)
      && (phase_mean < 0.05) && (phase_mean > -0.05);
    if (garbled)
      ok = ok && (lowest >= 16) && (highest <= 31);
    else
      ok = ok && (lowest >= 23) && (highest <= 31) && (block_errors == 0)
              && (any_n_clip == 0);

    $display("%s %-22s N=%.6f mean=%.7f expected=%.7f error=%+.2e range=%0d..%0d block_worst=%.4f phase_peak=%.3f phase_mean=%+.4f dac_errors=%0d clips=%0d/%0d",
             ok ? "PASS" : "FAIL", name, channel, mean, expected_mean, error,
             lowest, highest, block_worst, phase_peak / ONE, phase_mean, dac_errors,
             any_n_clip, any_dac_clip);
    if (ok) passed++; else failed++;
  endtask

  // ---------------------------------------------------------------------------
  // Garbled word with the flag checked
  // ---------------------------------------------------------------------------

  task automatic run_garbled(input string name,
                             input int    channel_int,
                             input int    channel_frac,
                             input int    value,
                             input bit    expect_n_clip,
                             input bit    expect_dac_clip);
    int failed_before;
    failed_before = failed;
    run_case(name, channel_int, channel_frac, CONSTANT, value, 2, SHORT_WINDOW, 1'b1);
    if ((n_clipped !== expect_n_clip) || (dac_clipped !== expect_dac_clip)) begin
      $display("FAIL %-22s flags n_clipped=%b dac_clipped=%b, expected %b %b",
               name, n_clipped, dac_clipped, expect_n_clip, expect_dac_clip);
      if (failed == failed_before) begin
        passed--;
        failed++;
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Word gated off at one or both points
  // ---------------------------------------------------------------------------

  task automatic run_gated(input string name,
                           input bit    enable_value,
                           input bit    highpass_value,
                           input int    window);
    enable          = enable_value;
    highpass_enable = highpass_value;
    run_case(name, 27, 0, CONSTANT, -PEAK_WORD, 3, window, 1'b0);
    enable          = 1'b1;
    highpass_enable = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Hold freezes every output
  // ---------------------------------------------------------------------------

  task automatic run_hold();
    logic [3:0]        modulus_frozen;
    logic signed [8:0] dac_frozen;
    int                changes;
    bit                ok;

    changes = 0;
    @(negedge clk_div);
    hold           = 1'b1;
    word           = 19'sd900;
    @(negedge clk_div);
    modulus_frozen = modulus;
    dac_frozen     = dac_code;
    repeat (64) begin
      @(negedge clk_div);
      if (modulus !== modulus_frozen || dac_code !== dac_frozen)
        changes++;
    end
    hold = 1'b0;
    repeat (8) @(negedge clk_div);
    ok = (changes == 0) && (dac_code == expected_dac(900));
    $display("%s %-22s changes=%0d dac_code=%0d", ok ? "PASS" : "FAIL", "hold",
             changes, dac_code);
    if (ok) passed++; else failed++;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // N = 2 f / 130 MHz, fraction rounded to 20 bits
  localparam int FRAC_1754P8 = 1045350;
  localparam int FRAC_1755P2 = 3226;

  initial begin
    run_case("1754.8 swing",        26, FRAC_1754P8, SWING,     PEAK_WORD, 0, WINDOW, 1'b0);
    run_case("1754.8 -1092",        26, FRAC_1754P8, CONSTANT, -PEAK_WORD, 3, WINDOW, 1'b0);
    run_case("1755.0 swing",        27, 0,           SWING,     PEAK_WORD, 5, WINDOW, 1'b0);
    run_case("1755.0 -1092",        27, 0,           CONSTANT, -PEAK_WORD, 7, WINDOW, 1'b0);
    run_case("1755.0 +1092",        27, 0,           CONSTANT,  PEAK_WORD, 1, WINDOW, 1'b0);
    run_case("1755.2 swing",        27, FRAC_1755P2, SWING,     PEAK_WORD, 2, WINDOW, 1'b0);
    run_case("1755.2 -1092",        27, FRAC_1755P2, CONSTANT, -PEAK_WORD, 6, WINDOW, 1'b0);
    run_case("1755.2 +1092",        27, FRAC_1755P2, CONSTANT,  PEAK_WORD, 4, WINDOW, 1'b0);

    run_gated("1755.0 lowpass only", 1'b1, 1'b0, WINDOW);
    run_gated("1755.0 disabled",     1'b0, 1'b0, SHORT_WINDOW);

    run_garbled("garbled high",     27, 943718,  262143, 1'b1, 1'b1);
    run_garbled("garbled low",      19, 52429,  -262144, 1'b1, 1'b1);
    run_garbled("garbled channel",   5, 0,            0, 1'b1, 1'b0);
    run_garbled("garbled dac only", 27, 0,         4000, 1'b0, 1'b1);

    run_hold();

    $display("mod_datapath: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

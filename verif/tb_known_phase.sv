// =============================================================================
// tb_known_phase.sv     known MASH phase against the datapath
// =============================================================================

`timescale 1ns/1ps

module tb_known_phase;

  localparam int  WORD_BITS = 19;
  localparam int  CYCLES    = 20000;
  localparam real ONE       = 1048576.0;

  logic                        clk_div  = 1'b0;
  logic                        rst_n    = 1'b0;
  logic                        hold     = 1'b0;
  logic                        search   = 1'b0;
  logic                        training = 1'b0;
  logic signed [11:0]          shaped_word = '0;
  logic        [4:0]           n_int    = 5'd26;
  logic        [19:0]          n_frac   = 20'd880803;
  logic        [3:0]           modulus;
  logic signed [8:0]           dac_code;
  logic signed [WORD_BITS-1:0] word;
  logic        [23:0]          phase_launch;
  logic                        negative_launch;
  logic                        n_clipped, dac_clipped;

  int passed = 0;
  int failed = 0;

  word_source #(.WORD_BITS(WORD_BITS)) source (
    .clk_div         (clk_div),
    .rst_n           (rst_n),
    .hold            (hold),
    .search          (search),
    .training        (training),
    .shaped_word     (shaped_word),
    .n_int           (n_int),
    .n_frac          (n_frac),
    .modulus         (modulus),
    .word            (word),
    .offset_applied  (),
    .pattern_applied (),
    .phase_launch    (phase_launch),
    .negative_launch (negative_launch)
  );

  mod_datapath #(.WORD_BITS(WORD_BITS)) datapath (
    .clk_div         (clk_div),
    .rst_n           (rst_n),
    .hold            (hold),
    .enable          (1'b1),
    .highpass_enable (1'b1),
    .n_int           (n_int),
    .n_frac          (n_frac),
    .word            (word),
    .dac_delay       (3'd3),
    .modulus         (modulus),
    .dac_code        (dac_code),
    .n_clipped       (n_clipped),
    .dac_clipped     (dac_clipped)
  );

  always #3.85 clk_div = ~clk_div;

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok) passed++; else failed++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // ---------------------------------------------------------------------------
  // Phase bound
  // ---------------------------------------------------------------------------

  // The launched phase is a running sum of moduli less totals. It stays
  // inside the MASH swing only while every total meets its own modulus, so
  // a pattern, a hold and a channel change all keep it bounded.
  real phase_cycles;
  real peak;
  real pattern_phase;
  real correlation;
  int  count;
  int  agree;

  function automatic real signed_phase(input logic [23:0] value);
    return $itor($signed(value)) / ONE;
  endfunction

  initial begin
    peak  = 0.0;
    agree = 0;
    count = 0;
    pattern_phase = 0.0;
    repeat (4) @(negedge clk_div);
    rst_n = 1'b1;
    repeat (20) @(negedge clk_div);
    training = 1'b1;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk_div);
      #0.1;
      if (cycle == 5000) begin
        n_int  = 5'd20;
        n_frac = 20'd0;
      end
      if (cycle == 6000) begin
        n_int  = 5'd27;
        n_frac = 20'd1000;
      end
      search = cycle >= 12000 && cycle < 13000;
      if (cycle >= 8000 && cycle < 8040)
        hold = 1'b1;
      else
        hold = 1'b0;
      @(posedge clk_div);
      #0.1;
      phase_cycles = signed_phase(phase_launch);
      if (cycle > 100) begin
        if (phase_cycles > peak)  peak = phase_cycles;
        if (-phase_cycles > peak) peak = -phase_cycles;
      end
    end

    verdict("known phase bound", peak <= 2.5,
            $sformatf("peak %0.3f oscillator cycles over %0d cycles with a pattern, a hold, channel steps of 6.8 and 7.0 and the search offset",
                      peak, 2 * CYCLES));
    $display("known_phase: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

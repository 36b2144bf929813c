// =============================================================================
// tb_band_search.sv     band search against a band-dependent divider
// =============================================================================

`timescale 1ns/1ps

module tb_band_search;

  localparam real REF_PERIOD = 1.0e9 / 130.0e6;
  localparam real BAND_LOW   = 3.220e9;
  localparam real BAND_STEP  = 33.0e6;
  localparam real WORD_STEP  = 130.0e6 / 1048576.0;
  localparam int  CASES      = 8;

  logic        clk_ref   = 1'b0;
  logic        clk_div   = 1'b0;
  logic        rst_n     = 1'b0;
  logic        lead      = 1'b0;
  logic        in_window = 1'b0;
  logic [3:0]  reg_addr  = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_we    = 1'b0;

  wire              tx_request;
  wire [31:0]       reg_rdata;
  wire [3:0]        band;
  wire [2:0]        icp;
  wire              vtune_preset;
  wire              div_restart;
  wire              pump_enable;
  wire [3:0]        modulus;
  wire signed [8:0] dac_code;
  wire [6:0]        dac_trim;
  wire              dac_enable;
  wire              locked, lock_lost, trim_out_of_range, mode, ref_lost;

  int passed = 0;
  int failed = 0;

  erdm_logic dut (
    .clk_ref           (clk_ref),
    .clk_div           (clk_div),
    .rst_n             (rst_n),
    .lead              (lead),
    .in_window         (in_window),
    .lead_cal_clk      (1'b0),
    .tx_data           (1'b0),
    .tx_valid          (1'b0),
    .tx_request        (tx_request),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_we            (reg_we),
    .reg_rdata         (reg_rdata),
    .band              (band),
    .icp               (icp),
    .vtune_preset      (vtune_preset),
    .div_restart       (div_restart),
    .pump_enable       (pump_enable),
    .lead_trim         (),
    .lead_cal          (),
    .modulus           (modulus),
    .dac_code          (dac_code),
    .dac_trim          (dac_trim),
    .dac_enable        (dac_enable),
    .locked            (locked),
    .lock_lost         (lock_lost),
    .trim_out_of_range (trim_out_of_range),
    .mode              (mode),
    .ref_lost          (ref_lost)
  );

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok) passed++; else failed++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // ---------------------------------------------------------------------------
  // Plant
  // ---------------------------------------------------------------------------

  // The oscillator sits at the trial band's frequency (vtune preset). The
  // divider divides by N plus the word at the datapath input, stops while
  // div_restart is high and restarts from the clk_ref edge that releases it.
  function automatic real band_frequency(input int code);
    return BAND_LOW + BAND_STEP * code;
  endfunction

  realtime last_ref_edge = 0;
  realtime last_div_edge = -100;
  realtime next_div_edge = 0;

  initial forever begin
    #(REF_PERIOD / 2) clk_ref = 1'b1;
    last_ref_edge = $realtime;
    #(REF_PERIOD / 2) clk_ref = 1'b0;
  end

  function automatic real divider_period();
    real ratio;
    ratio = dut.n_int + dut.n_frac / 1048576.0 + dut.word / 1048576.0;
    if (!(ratio > 16.0 && ratio < 32.0))
      return REF_PERIOD;
    return 1.0e9 * ratio / band_frequency(band);
  endfunction

  initial begin
    real half;
    next_div_edge = 3.3;
    forever begin
      if (div_restart === 1'b1) begin
        clk_div = 1'b0;
        @(negedge div_restart);
        next_div_edge = last_ref_edge + divider_period();
      end
      if (next_div_edge > $realtime)
        #(next_div_edge - $realtime);
      else
        next_div_edge = $realtime;
      if (div_restart !== 1'b1) begin
        half          = divider_period() / 2;
        clk_div       = 1'b1;
        last_div_edge = $realtime;
        next_div_edge = $realtime + 2 * half;
        #(half);
        clk_div = 1'b0;
      end
    end
  end

  // lead is retimed to the falling clk_ref edge: the reference led unless
  // the divider edge came in the half period before the reference edge.
  logic lead_now;

  always @(posedge clk_ref)
    lead_now = !(last_div_edge <= $realtime && $realtime - last_div_edge < REF_PERIOD / 2);

  always @(negedge clk_ref)
    lead <= lead_now;

  // ---------------------------------------------------------------------------
  // Register access
  // ---------------------------------------------------------------------------

  task automatic write_register(input logic [3:0] address, input logic [31:0] value);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
  endtask

  task automatic set_target(input real frequency);
    longint total;
    total = longint'(frequency / 130.0e6 * 1048576.0 + 0.5);
    write_register(4'h0, 32'(total));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // Each target sits off a band centre by the given fraction of a step. The
  // chosen band must be that centre's band.
  int  case_band   [CASES] = '{6, 7, 8, 9, 10, 10, 11, 5};
  real case_offset [CASES] = '{0.30, -0.30, 0.45, 0.0, -0.45, 0.47, -0.47, 0.10};

  initial begin
    int  good;
    int  cycles;
    real target;
    real half_step;

    half_step = 133000 * WORD_STEP;

    repeat (4) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    for (int i = 0; i < CASES; i++) begin
      target = band_frequency(case_band[i]) + case_offset[i] * BAND_STEP;
      set_target(target);
      if (i == 0)
        write_register(4'h1, 32'h1);

      // wait for the search, then for the release that follows it
      cycles = 0;
      while (dut.state != 4'd2 && cycles < 1000) begin
        @(posedge clk_ref);
        cycles++;
      end
      while (dut.state != 4'd3 && cycles < 20000) begin
        @(posedge clk_ref);
        cycles++;
      end
      verdict($sformatf("band search %0.1f MHz", target / 1.0e6),
              band == case_band[i] && cycles < 20000,
              $sformatf("band %0d, expected %0d (centre %+0.2f steps from the target), %0d clk_ref cycles",
                        band, case_band[i], -case_offset[i], cycles));
      repeat (100) @(posedge clk_ref);
    end

    $display("band_search: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

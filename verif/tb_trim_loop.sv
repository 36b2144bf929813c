// =============================================================================
// tb_trim_loop.sv       gain trim through the logic top, open-loop plant
// =============================================================================

`timescale 1ns/1ps

module tb_trim_loop;

  // START_CODE is forced before the start. PLANT_SIGN -1 turns the plant's
  // gain error over, as an inverted trim sign would.
  parameter int START_CODE = 20;
  parameter int PLANT_SIGN = 1;

  localparam real F_REF      = 130.0e6;
  localparam real REF_PERIOD = 1.0e9 / F_REF;
  localparam real WORD_STEP  = F_REF / 1048576.0;
  localparam real BAND_LOW   = 3.220e9;
  localparam real BAND_STEP  = 33.0e6;
  localparam int  MATCH_CODE = 70;
  localparam real STATIC_NS  = 0.160;
  localparam real JITTER_NS  = 0.001;
  localparam real CORRECTION_NS = 0.0005;
  localparam int  WINDOW     = 52429;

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

  // The divider counts 16 + modulus oscillator cycles per clk_div period,
  // from the clk_ref edge that releases div_restart. With the preset on, the
  // oscillator sits at its band's frequency. Once the pump runs it is taken
  // as held at N f_ref by the loop, plus the high-pass point, whose gain
  // matches the low-pass point at MATCH_CODE. The loop is not modelled
  // otherwise, so the divider edge carries the whole two-point residual.
  realtime last_ref_edge = 0;
  realtime last_div_edge = -100;
  int      seed = 17;

  // Edge times are kept as exact reals, because delays rounded to the
  // picosecond would walk the two clocks apart by nanoseconds.
  initial begin
    realtime ref_time;
    ref_time = REF_PERIOD / 2;
    forever begin
      #(ref_time - $realtime) clk_ref = 1'b1;
      last_ref_edge = ref_time;
      #(REF_PERIOD / 2) clk_ref = 1'b0;
      ref_time = ref_time + REF_PERIOD;
    end
  end

  function automatic real oscillator_frequency();
    real channel;
    real gain;
    if (vtune_preset === 1'b1)
      return BAND_LOW + BAND_STEP * band;
    channel = (dut.n_int + dut.n_frac / 1048576.0) * F_REF;
    gain    = (dac_trim + 63.5) / (MATCH_CODE + 63.5);
    gain    = 1.0 + PLANT_SIGN * (gain - 1.0);
    return channel + dac_code * 8.0 * WORD_STEP * gain;
  endfunction

  function automatic real divider_period();
    real cycles;
    cycles = 16.0 + modulus;
    if (!(cycles >= 16.0 && cycles <= 31.0))
      return REF_PERIOD;
    return 1.0e9 * cycles / oscillator_frequency();
  endfunction

  initial begin
    realtime next_edge;
    next_edge = 3.3;
    forever begin
      if (div_restart === 1'b1) begin
        clk_div = 1'b0;
        @(negedge div_restart);
        next_edge = last_ref_edge + divider_period();
      end
      if (next_edge > $realtime)
        #(next_edge - $realtime);
      if (div_restart !== 1'b1) begin
        clk_div       = 1'b1;
        last_div_edge = next_edge;
        #0.01;
        next_edge = last_div_edge + divider_period();
        #(REF_PERIOD / 2 - 0.01);
        clk_div = 1'b0;
      end else begin
        next_edge = next_edge + REF_PERIOD;
      end
    end
  end

  // lead is retimed to the falling clk_ref edge, from the divider edge
  // nearest the reference edge, with jitter. Once the pump runs, a slow
  // sign-sign correction stands in for the loop: it moves the edges by
  // CORRECTION_NS a cycle so that their median sits STATIC_NS after the
  // reference edge, where the pump's charge balances. It is too slow to
  // follow the pattern.
  real correction = 0.0;

  always @(negedge clk_ref) begin
    real error;
    error = last_div_edge + correction - last_ref_edge;
    if (last_div_edge < last_ref_edge - REF_PERIOD / 2)
      error = REF_PERIOD;
    if (pump_enable === 1'b1 && vtune_preset === 1'b0)
      correction = correction - (error > STATIC_NS ? CORRECTION_NS : -CORRECTION_NS);
    else
      correction = 0.0;
    lead      <= error + JITTER_NS * $dist_normal(seed, 0, 1000) / 1000.0 > 0.0;
    in_window <= pump_enable === 1'b1 && vtune_preset === 1'b0;
  end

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

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    int cycles;

    repeat (4) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    // N = 26.85, DAC aligned with the modulus, start code forced
    write_register(4'h0, 32'((26 << 20) + 891290));
    write_register(4'h5, 32'(WINDOW));
    write_register(4'h7, 32'd6);
    write_register(4'h4, 32'(START_CODE));
    write_register(4'h1, 32'h1);

    cycles = 0;
    while (dut.state !== 4'd6 && cycles < 2000000) begin
      @(posedge clk_ref);
      cycles++;
    end

    if (PLANT_SIGN > 0)
      verdict($sformatf("trim through the top from code %0d", START_CODE),
              dut.state == 4'd6 && dut.trim_valid && !trim_out_of_range
              && dac_trim >= MATCH_CODE - 3 && dac_trim <= MATCH_CODE + 3,
              $sformatf("code %0d (match %0d), valid %b, out of range %b, band %0d, %0d clk_ref cycles",
                        dac_trim, MATCH_CODE, dut.trim_valid, trim_out_of_range, band, cycles));
    else begin
      repeat (200) @(posedge clk_ref);
      verdict("inverted plant falls back to low-pass",
              dut.state == 4'd6 && trim_out_of_range && mode && (dac_trim == 0 || dac_trim == 127),
              $sformatf("code %0d, out of range %b, mode %b, %0d clk_ref cycles",
                        dac_trim, trim_out_of_range, mode, cycles));
    end

    $display("trim_loop: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

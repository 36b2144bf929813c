// =============================================================================
// tb_sequencer.sv       logic top from BIAS to READY with a simple plant
// =============================================================================

`timescale 1ns/1ps

module tb_sequencer;

  localparam real REF_PERIOD         = 1.0e9 / 130.0e6;
  localparam real BAND_LOW           = 3.220e9;
  localparam real BAND_STEP          = 33.0e6;
  localparam real RING_IDEAL         = 19.6;
  localparam real RING_SLOPE         = 0.025;
  localparam int  TRAIN_LIMIT_CYCLES = 2097152;

  localparam logic [3:0] IDLE           = 4'd0;
  localparam logic [3:0] BIAS           = 4'd1;
  localparam logic [3:0] BAND_SEARCH    = 4'd2;
  localparam logic [3:0] RELEASE        = 4'd3;
  localparam logic [3:0] LOCK_DETECT    = 4'd4;
  localparam logic [3:0] TRAIN          = 4'd5;
  localparam logic [3:0] READY          = 4'd6;
  localparam logic [3:0] REFERENCE_LOSS = 4'd7;

  localparam logic [27:0] EXPECTED_PATH = {IDLE, BIAS, BAND_SEARCH, RELEASE,
                                            LOCK_DETECT, TRAIN, READY};

  logic        clk_ref      = 1'b0;
  logic        clk_div      = 1'b0;
  logic        rst_n        = 1'b0;
  logic        lead         = 1'b0;
  logic        in_window    = 1'b0;
  logic        lead_cal_clk = 1'b1;
  logic        tx_data      = 1'b0;
  logic        tx_valid     = 1'b0;
  logic [3:0]  reg_addr     = '0;
  logic [31:0] reg_wdata    = '0;
  logic        reg_we       = 1'b0;

  wire              tx_request;
  wire [31:0]       reg_rdata;
  wire [3:0]        band;
  wire [2:0]        icp;
  wire              vtune_preset;
  wire              div_restart;
  wire              pump_enable;
  wire [4:0]        lead_trim;
  wire              lead_cal;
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
    .lead_cal_clk      (lead_cal_clk),
    .tx_data           (tx_data),
    .tx_valid          (tx_valid),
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
    .lead_trim         (lead_trim),
    .lead_cal          (lead_cal),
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

  // With the preset on, the oscillator runs at its band's frequency and the
  // divider divides by N plus the word. Once the pump runs, the loop is
  // taken as locked: clk_div follows clk_ref 0.2 ns late, in_window is high
  // and lead alternates. The divider stops while div_restart is high.
  logic    ref_running = 1'b1;
  logic    window_drop = 1'b0;
  realtime last_ref_edge = 0;
  realtime next_div_edge = 0;
  int      div_edges_since_ref = 0;

  initial forever begin
    #(REF_PERIOD / 2);
    if (ref_running) begin
      clk_ref = 1'b1;
      last_ref_edge = $realtime;
      div_edges_since_ref = 0;
    end
    #(REF_PERIOD / 2);
    if (ref_running)
      clk_ref = 1'b0;
  end

  function automatic real divider_period();
    real ratio;
    ratio = dut.n_int + dut.n_frac / 1048576.0 + dut.word / 1048576.0;
    if (pump_enable === 1'b1 || !(ratio > 16.0 && ratio < 32.0))
      return REF_PERIOD;
    return 1.0e9 * ratio / (BAND_LOW + BAND_STEP * band);
  endfunction

  initial begin
    real half;
    next_div_edge = 3.3;
    forever begin
      if (div_restart === 1'b1) begin
        clk_div = 1'b0;
        @(negedge div_restart);
        next_div_edge = last_ref_edge + divider_period() + 0.2;
      end
      if (next_div_edge > $realtime)
        #(next_div_edge - $realtime);
      else
        next_div_edge = $realtime;
      if (div_restart !== 1'b1) begin
        half          = divider_period() / 2;
        clk_div       = 1'b1;
        next_div_edge = $realtime + 2 * half;
        div_edges_since_ref++;
        #(half);
        clk_div = 1'b0;
      end
    end
  end

  // The calibration ring runs at Tref at code RING_IDEAL and rests high.
  int ring_edges = 0;

  always @(posedge lead_cal_clk)
    ring_edges++;

  initial forever begin
    real period;
    @(posedge lead_cal);
    #0.3;
    while (lead_cal === 1'b1) begin
      period = REF_PERIOD * (1.0 + RING_SLOPE * (lead_trim - RING_IDEAL));
      #(period / 2) lead_cal_clk = 1'b0;
      #(period / 2) lead_cal_clk = 1'b1;
    end
  end

  // With the preset on, lead compares the edges as the PFD would: the
  // reference led unless a divider edge came in the half period before it.
  realtime last_div_edge = -100;
  logic    lead_now;

  always @(posedge clk_div)
    last_div_edge = $realtime;

  always @(posedge clk_ref)
    lead_now = !(last_div_edge <= $realtime && $realtime - last_div_edge < REF_PERIOD / 2);

  always @(negedge clk_ref) begin
    in_window <= pump_enable === 1'b1 && vtune_preset === 1'b0 && !window_drop;
    lead      <= vtune_preset === 1'b1 ? lead_now : !lead;
  end

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  logic [3:0] visited [$];
  int         entered [16];
  int         cycle = 0;
  int         held_errors = 0;
  int         train_icp_errors = 0;
  int         dac_peak = 0;
  int         dac_trough = 0;
  int         release_restart = -1;
  int         release_pump = -1;
  logic [3:0] state_last = 4'hf;

  always @(posedge clk_ref) begin
    cycle++;
    #0.5;
    if (dut.state !== state_last) begin
      visited.push_back(dut.state);
      entered[dut.state] = cycle;
      state_last = dut.state;
    end
    if ((dut.state == BIAS || dut.state == BAND_SEARCH) && rst_n
        && cycle > entered[dut.state] + 1
        && (pump_enable !== 1'b0 || vtune_preset !== 1'b1))
      held_errors++;
    // full current for 1024 cycles, then an eighth with the pattern
    if (dut.state == TRAIN) begin
      if (cycle - entered[TRAIN] >= 2 && cycle - entered[TRAIN] <= 1023 && icp !== 3'd4)
        train_icp_errors++;
      if (cycle - entered[TRAIN] >= 1027) begin
        if (icp !== 3'd0) train_icp_errors++;
        if (dac_code > dac_peak)   dac_peak   = dac_code;
        if (dac_code < dac_trough) dac_trough = dac_code;
      end
    end
    if (dut.state == RELEASE && div_restart && release_restart < 0)
      release_restart = cycle;
    if (dut.state == LOCK_DETECT && pump_enable && release_pump < 0)
      release_pump = cycle;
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

  task automatic read_register(input logic [3:0] address, output logic [31:0] value);
    @(negedge clk_ref);
    reg_addr = address;
    @(negedge clk_ref);
    value = reg_rdata;
  endtask

  task automatic wait_state(input logic [3:0] target, input int limit, output int cycles);
    cycles = 0;
    while (dut.state !== target && cycles < limit) begin
      @(posedge clk_ref);
      cycles++;
    end
  endtask

  function automatic string path_text();
    string text;
    text = "";
    foreach (visited[i])
      text = {text, $sformatf("%0d ", visited[i])};
    return text;
  endfunction

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    int          cycles;
    int          trim_trained;
    int          expected_code;
    int          div_edges;
    int          train_entries;
    logic [3:0]  frozen_modulus;
    logic [31:0] value;
    logic [4:0]  code_before;
    int          edges_before;
    logic        mode_before;
    bit          path_ok;
    real         ratio;

    repeat (4) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    // N = 26.85, band 8 at +0.2 steps, and every cycle inside the window
    write_register(4'h0, 32'((26 << 20) + 891290));
    write_register(4'h5, 32'h7fffff);
    write_register(4'h1, 32'h1);

    wait_state(READY, 200000, cycles);

    // path and holds
    path_ok = visited.size() >= 7;
    if (path_ok)
      for (int i = 0; i < 7; i++)
        if (visited[visited.size() - 7 + i] != EXPECTED_PATH[4 * (6 - i) +: 4]) path_ok = 1'b0;
    verdict("sequencer path", path_ok && dut.state == READY,
            $sformatf("states %s(0 IDLE, 1 BIAS, 2 BAND_SEARCH, 3 RELEASE, 4 LOCK_DETECT, 5 TRAIN, 6 READY)",
                      path_text()));
    // BIAS runs past its 260 cycles until the 5 trials of 74 cycles end
    verdict("bias time", entered[BAND_SEARCH] - entered[BIAS] == 372,
            $sformatf("%0d clk_ref cycles in BIAS", entered[BAND_SEARCH] - entered[BIAS]));
    verdict("delay calibration", lead_trim >= 5'd19 && lead_trim <= 5'd20 && !lead_cal,
            $sformatf("lead_trim %0d for a ring at Tref at code %.1f, %0d ring edges",
                      lead_trim, RING_IDEAL, ring_edges));
    verdict("pump held in bias and search", held_errors == 0,
            $sformatf("%0d cycles with the pump on or the preset off", held_errors));
    verdict("restart before the pump", release_restart > 0 && release_pump > release_restart,
            $sformatf("div_restart in RELEASE on cycle %0d, pump_enable on cycle %0d",
                      release_restart, release_pump));
    verdict("lock after 64 cycles in window", entered[TRAIN] - entered[LOCK_DETECT] >= 64
            && entered[TRAIN] - entered[LOCK_DETECT] <= 68,
            $sformatf("%0d clk_ref cycles in LOCK_DETECT", entered[TRAIN] - entered[LOCK_DETECT]));
    verdict("training at an eighth with the pattern", train_icp_errors == 0
            && dac_peak == 136 && dac_trough == -137,
            $sformatf("icp errors %0d, dac_code %0d to %0d (expected -137 to 136, the shift floors)",
                      train_icp_errors, dac_trough, dac_peak));
    read_register(4'h4, value);
    trim_trained = value[6:0];
    verdict("trim ends", value[7] == 1'b1 || trim_out_of_range,
            $sformatf("code %0d, valid %b, out of range %b after %0d clk_ref cycles of training",
                      value[6:0], value[7], trim_out_of_range, entered[READY] - entered[TRAIN]));
    verdict("ready outputs", icp == 3'd4 && pump_enable && !vtune_preset && locked && dac_enable,
            $sformatf("icp %0d, pump %b, preset %b, locked %b, dac_enable %b",
                      icp, pump_enable, vtune_preset, locked, dac_enable));

    // loss of lock, then back without training on the same band
    train_entries = 0;
    foreach (visited[i]) if (visited[i] == TRAIN) train_entries++;
    @(negedge clk_ref);
    window_drop = 1'b1;
    repeat (6) @(posedge clk_ref);
    window_drop = 1'b0;
    #1;
    verdict("loss of lock", lock_lost && !locked && dut.state == BAND_SEARCH,
            $sformatf("lock_lost %b, locked %b, state %0d", lock_lost, locked, dut.state));
    wait_state(READY, 100000, cycles);
    cycles = 0;
    foreach (visited[i]) if (visited[i] == TRAIN) cycles++;
    verdict("relock skips a valid trim", dut.state == READY && cycles == train_entries,
            $sformatf("state %0d, %0d training runs, band %0d", dut.state, cycles, band));
    write_register(4'h6, 32'h2);
    repeat (2) @(posedge clk_ref);
    #1;
    verdict("lock_lost cleared", !lock_lost, $sformatf("lock_lost %b", lock_lost));

    // reference loss
    code_before  = lead_trim;
    edges_before = ring_edges;
    @(posedge clk_ref);
    ref_running = 1'b0;
    @(negedge pump_enable);
    div_edges = div_edges_since_ref;
    repeat (3) @(posedge clk_div);
    frozen_modulus = modulus;
    cycles = 0;
    repeat (200) @(posedge clk_div) if (modulus !== frozen_modulus) cycles++;
    verdict("reference loss", div_edges <= 5 && ref_lost && cycles == 0,
            $sformatf("pump_enable low on clk_div edge %0d after the last clk_ref edge, ref_lost %b, %0d modulus changes while held",
                      div_edges, ref_lost, cycles));
    #10us;
    release_restart = -1;
    release_pump    = -1;
    ref_running = 1'b1;
    wait_state(REFERENCE_LOSS, 100, cycles);
    wait_state(READY, 100000, cycles);
    verdict("return from reference loss", dut.state == READY && !ref_lost
            && release_restart > 0 && release_pump > release_restart,
            $sformatf("state %0d, div_restart on cycle %0d, pump_enable on cycle %0d, path %s",
                      dut.state, release_restart, release_pump, path_text()));
    verdict("delay code kept through the loss", lead_trim == code_before
            && ring_edges == edges_before,
            $sformatf("lead_trim %0d, %0d before, %0d ring edges since", lead_trim,
                      code_before, ring_edges - edges_before));

    // nearby channel in the same band, the trim scales and training is skipped
    read_register(4'h4, value);
    trim_trained = value[6:0];
    ratio = (26.0 + 891290 / 1048576.0) / (26.0 + 838861 / 1048576.0);
    expected_code = $rtoi($floor((trim_trained + 63.5) * ratio * ratio * ratio - 63.5 + 0.5));
    write_register(4'h0, 32'((26 << 20) + 838861));
    wait_state(BAND_SEARCH, 100, cycles);
    wait_state(READY, 100000, cycles);
    cycles = 0;
    foreach (visited[i]) if (visited[i] == TRAIN) cycles++;
    verdict("trim scaled for a new channel", dac_trim == expected_code && cycles == train_entries,
            $sformatf("code %0d from %0d, expected %0d, %0d training runs", dac_trim,
                      trim_trained, expected_code, cycles));

    // a burst, then the low-pass mode
    for (int i = 0; i < 4; i++) begin
      @(negedge clk_ref);
      tx_data  = i[0];
      tx_valid = 1'b1;
    end
    @(negedge clk_ref);
    tx_valid = 1'b0;
    write_register(4'h1, 32'h5);
    dac_peak = 0;
    repeat (2000) begin
      @(posedge clk_div);
      if (dac_code > dac_peak)  dac_peak = dac_code;
      if (-dac_code > dac_peak) dac_peak = -dac_code;
    end
    verdict("burst reaches the DAC", dac_peak > 60 && dac_peak <= 136,
            $sformatf("peak dac_code %0d during four bits", dac_peak));
    write_register(4'h1, 32'h7);
    repeat (2000) @(posedge clk_div);
    dac_peak = 0;
    repeat (500) @(posedge clk_div) if (dac_code != 0) dac_peak++;
    verdict("low-pass mode", mode && dac_enable && dac_peak == 0,
            $sformatf("mode %b, dac_enable %b, %0d cycles with a non-zero code", mode, dac_enable, dac_peak));

    // status register
    read_register(4'h6, value);
    verdict("status register", value[0] == locked && value[3] == mode && value[11:8] == dut.state
            && value[15:12] == band,
            $sformatf("status 0x%04h", value[15:0]));

    // recalibration on request, back through BIAS to READY with the trim kept
    write_register(4'h1, 32'h1);
    edges_before = ring_edges;
    write_register(4'h8, 32'h100);
    wait_state(BIAS, 10, cycles);
    wait_state(BAND_SEARCH, 1000, cycles);
    read_register(4'h8, value);
    wait_state(READY, 100000, cycles);
    verdict("recalibration", dut.state == READY && value[4:0] == code_before
            && ring_edges > edges_before,
            $sformatf("state %0d, LEAD_TRIM 0x%03h, %0d ring edges", dut.state, value[9:0],
                      ring_edges - edges_before));

    // A training that can use no cycle never ends. The timer is advanced to
    // 1000 cycles short of its limit, because 2^21 cycles would take some six
    // minutes here.
    write_register(4'h5, 32'h0);
    write_register(4'h1, 32'h9);
    wait_state(TRAIN, 10, cycles);
    repeat (1100) @(posedge clk_ref);
    mode_before = mode;
    @(negedge clk_ref);
    force dut.sequencer.train_time = 21'(TRAIN_LIMIT_CYCLES - 1000);
    @(negedge clk_ref);
    release dut.sequencer.train_time;
    wait_state(READY, 2000, cycles);
    repeat (300) @(posedge clk_ref);
    read_register(4'h6, value);
    verdict("train time-out", dut.state == READY && value[5] && !mode_before && mode
            && icp == 3'd4 && !trim_out_of_range,
            $sformatf("state %0d after %0d cycles, status 0x%04h, mode %b then %b, icp %0d",
                      dut.state, cycles, value[15:0], mode_before, mode, icp));
    write_register(4'h6, 32'h20);
    read_register(4'h6, value);
    verdict("train_timeout cleared", !value[5], $sformatf("status 0x%04h", value[15:0]));

    $display("sequencer: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL sequencer: time-out in state %0d", dut.state);
    $display("sequencer: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule

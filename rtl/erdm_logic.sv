// =============================================================================
// erdm_logic.sv         ERDM digital top
// =============================================================================

`timescale 1ns/1ps

module erdm_logic (
  input  logic              clk_ref,
  input  logic              clk_div,
  input  logic              rst_n,

  input  logic              lead,
  input  logic              in_window,
  input  logic              lead_cal_clk,

  input  logic              tx_data,
  input  logic              tx_valid,
  output logic              tx_request,

  input  logic [3:0]        reg_addr,
  input  logic [31:0]       reg_wdata,
  input  logic              reg_we,
  output logic [31:0]       reg_rdata,

  output logic [3:0]        band,
  output logic [2:0]        icp,
  output logic              vtune_preset,
  output logic              div_restart,
  output logic              pump_enable,
  output logic [4:0]        lead_trim,
  output logic              lead_cal,

  output logic [3:0]        modulus,
  output logic signed [8:0] dac_code,
  output logic [6:0]        dac_trim,
  output logic              dac_enable,

  output logic              locked,
  output logic              lock_lost,
  output logic              trim_out_of_range,
  output logic              mode,
  output logic              ref_lost
);

  localparam int WORD_BITS = 19;

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------

  logic rst_ref_n, rst_div_n;

  reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  // ---------------------------------------------------------------------------
  // Signals
  // ---------------------------------------------------------------------------

  logic [4:0]  n_int;
  logic [19:0] n_frac;
  logic        channel_write;
  logic        start;
  logic        low_pass_request;
  logic        modulation_enable;
  logic        retrain_request;
  logic        burst_tracking;
  logic [47:0] icp_table;
  logic        trim_write;
  logic [6:0]  trim_write_code;
  logic        trim_write_valid;
  logic [22:0] window;
  logic [2:0]  dac_delay;
  logic        clear_lock_lost;
  logic        clear_out_of_range;
  logic        clear_train_timeout;
  logic        recalibrate_request;

  logic [3:0]  state;
  logic        searching;
  logic        search_offset;
  logic        begin_search;
  logic        training;
  logic        begin_training;
  logic        modulation;
  logic        pump_request;
  logic        sequence_restart;
  logic        search_restart;
  logic        search_done;
  logic        biasing;
  logic        begin_calibration;
  logic        calibrating;
  logic        cal_enable;
  logic        train_timeout;
  logic        train_expired;

  logic        trim_valid;
  logic [3:0]  trim_band;
  logic        trained;
  logic        scaling;
  logic        tracking;
  logic        low_pass_wanted;

  logic        ref_lost_ref;
  logic        low_pass_ref;

  logic        search_div;
  logic        training_div;
  logic        modulation_div;
  logic        low_pass_request_div;
  logic        low_pass_div;
  logic [7:0]  count_gray;
  logic        bit_ready;
  logic        bit_value;
  logic        pop;
  logic signed [11:0]          shaped_word;
  logic signed [WORD_BITS-1:0] word;
  logic        offset_applied;
  logic        pattern_applied;
  logic [23:0] phase_launch;
  logic        negative_launch;
  logic        n_clipped;
  logic        dac_clipped;

  // ===========================================================================
  // clk_ref domain
  // ===========================================================================

  erdm_registers registers (
    .clk_ref             (clk_ref),
    .rst_n               (rst_ref_n),
    .reg_addr            (reg_addr),
    .reg_wdata           (reg_wdata),
    .reg_we              (reg_we),
    .reg_rdata           (reg_rdata),
    .n_int               (n_int),
    .n_frac              (n_frac),
    .channel_write       (channel_write),
    .start               (start),
    .low_pass_request    (low_pass_request),
    .modulation_enable   (modulation_enable),
    .retrain_request     (retrain_request),
    .burst_tracking      (burst_tracking),
    .icp_table           (icp_table),
    .trim_write          (trim_write),
    .trim_write_code     (trim_write_code),
    .trim_write_valid    (trim_write_valid),
    .window              (window),
    .dac_delay           (dac_delay),
    .clear_lock_lost     (clear_lock_lost),
    .clear_out_of_range  (clear_out_of_range),
    .clear_train_timeout (clear_train_timeout),
    .recalibrate_request (recalibrate_request),
    .trim_code           (dac_trim),
    .trim_valid          (trim_valid),
    .locked              (locked),
    .lock_lost           (lock_lost),
    .trim_out_of_range   (trim_out_of_range),
    .low_pass            (mode),
    .ref_lost            (ref_lost_ref),
    .train_timeout       (train_timeout),
    .lead_trim           (lead_trim),
    .calibrating         (calibrating),
    .state               (state),
    .band                (band)
  );

  erdm_sequencer sequencer (
    .clk_ref             (clk_ref),
    .rst_n               (rst_ref_n),
    .start               (start),
    .channel_write       (channel_write),
    .modulation_enable   (modulation_enable),
    .retrain_request     (retrain_request),
    .recalibrate_request (recalibrate_request),
    .clear_lock_lost     (clear_lock_lost),
    .clear_train_timeout (clear_train_timeout),
    .icp_table           (icp_table),
    .band                (band),
    .in_window           (in_window),
    .ref_lost            (ref_lost_ref),
    .search_done         (search_done),
    .trim_valid          (trim_valid),
    .trim_band           (trim_band),
    .trained             (trained),
    .scaling             (scaling),
    .calibrating         (calibrating),
    .state               (state),
    .biasing             (biasing),
    .begin_calibration   (begin_calibration),
    .searching           (searching),
    .search_offset       (search_offset),
    .begin_search        (begin_search),
    .training            (training),
    .begin_training      (begin_training),
    .modulation          (modulation),
    .vtune_preset        (vtune_preset),
    .pump_request        (pump_request),
    .div_restart         (sequence_restart),
    .dac_enable          (dac_enable),
    .icp                 (icp),
    .locked              (locked),
    .lock_lost           (lock_lost),
    .train_timeout       (train_timeout),
    .train_expired       (train_expired)
  );

  lead_trim_cal calibration (
    .clk_ref           (clk_ref),
    .rst_n             (rst_ref_n),
    .active            (biasing),
    .begin_calibration (begin_calibration),
    .cal_clk           (lead_cal_clk),
    .trim              (lead_trim),
    .cal_enable        (cal_enable),
    .busy              (calibrating)
  );

  // The ring stops at once on a reference loss, because the clk_ref side
  // cannot drop its enable without a clock.
  assign lead_cal = cal_enable && !ref_lost;

  band_search search (
    .clk_ref      (clk_ref),
    .rst_n        (rst_ref_n),
    .active       (searching),
    .begin_search (begin_search),
    .lead         (lead),
    .count_gray   (count_gray),
    .band         (band),
    .div_restart  (search_restart),
    .done         (search_done)
  );

  // The two sources never drive the restart at the same time.
  assign div_restart = sequence_restart || search_restart;

  assign tracking = modulation && burst_tracking && trim_valid;

  lms_trim trim (
    .clk_ref            (clk_ref),
    .rst_n              (rst_ref_n),
    .training           (training),
    .begin_training     (begin_training),
    .tracking           (tracking),
    .lead               (lead),
    .phase_launch       (phase_launch),
    .negative_launch    (negative_launch),
    .window             (window),
    .n_int              (n_int),
    .n_frac             (n_frac),
    .channel_write      (channel_write),
    .band               (band),
    .trim_write         (trim_write),
    .trim_write_code    (trim_write_code),
    .trim_write_valid   (trim_write_valid),
    .clear_out_of_range (clear_out_of_range),
    .code               (dac_trim),
    .trim_valid         (trim_valid),
    .trim_band          (trim_band),
    .trained            (trained),
    .out_of_range       (trim_out_of_range),
    .scaling            (scaling)
  );

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      low_pass_wanted <= 1'b0;
    else
      low_pass_wanted <= low_pass_request || trim_out_of_range || train_expired;
  end

  // ---------------------------------------------------------------------------
  // clk_div to clk_ref
  // ---------------------------------------------------------------------------

  sync2 ref_lost_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(ref_lost),     .q(ref_lost_ref));
  sync2 low_pass_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(low_pass_div), .q(low_pass_ref));

  assign mode = low_pass_ref;

  // ===========================================================================
  // Crossings
  // ===========================================================================

  // n_int, n_frac and dac_delay cross without a synchroniser. They change on
  // a register write, which sends the sequencer back to band search with the
  // pump held, and the datapath clamps a torn value.
  sync2 #(.WIDTH(4)) control_sync (
    .clk   (clk_div),
    .rst_n (rst_div_n),
    .d     ({search_offset, training, modulation, low_pass_wanted}),
    .q     ({search_div, training_div, modulation_div, low_pass_request_div})
  );

  // A bit is taken on a clk_ref edge that samples tx_valid high while
  // tx_request is high.
  bit_fifo fifo (
    .clk_ref    (clk_ref),
    .rst_ref_n  (rst_ref_n),
    .tx_data    (tx_data),
    .tx_valid   (tx_valid),
    .tx_request (tx_request),
    .clk_div    (clk_div),
    .rst_div_n  (rst_div_n),
    .pop        (pop),
    .bit_value  (bit_value),
    .bit_ready  (bit_ready)
  );

  ref_loss_detector loss (
    .clk_ref          (clk_ref),
    .rst_ref_n        (rst_ref_n),
    .clk_div          (clk_div),
    .rst_div_n        (rst_div_n),
    .lost_acknowledge (ref_lost_ref),
    .div_restart      (div_restart),
    .pump_request     (pump_request),
    .ref_lost         (ref_lost),
    .pump_enable      (pump_enable)
  );

  // ===========================================================================
  // clk_div domain
  // ===========================================================================

  edge_counter edges (
    .clk_div    (clk_div),
    .rst_n      (rst_div_n),
    .count_gray (count_gray)
  );

  gmsk_shaper shaper (
    .clk_div       (clk_div),
    .rst_n         (rst_div_n),
    .modulation_on (modulation_div),
    .bit_ready     (bit_ready),
    .bit_value     (bit_value),
    .pop           (pop),
    .word          (shaped_word)
  );

  word_source #(.WORD_BITS(WORD_BITS)) source (
    .clk_div         (clk_div),
    .rst_n           (rst_div_n),
    .hold            (ref_lost),
    .search          (search_div),
    .training        (training_div),
    .shaped_word     (shaped_word),
    .n_int           (n_int),
    .n_frac          (n_frac),
    .modulus         (modulus),
    .word            (word),
    .offset_applied  (offset_applied),
    .pattern_applied (pattern_applied),
    .phase_launch    (phase_launch),
    .negative_launch (negative_launch)
  );

  mode_switch #(.WORD_BITS(WORD_BITS)) switch (
    .clk_div          (clk_div),
    .rst_n            (rst_div_n),
    .low_pass_request (low_pass_request_div),
    .word             (word),
    .low_pass         (low_pass_div)
  );

  // Training drives both points in either mode, because it measures the
  // high-pass gain.
  mod_datapath #(.WORD_BITS(WORD_BITS)) datapath (
    .clk_div         (clk_div),
    .rst_n           (rst_div_n),
    .hold            (ref_lost),
    .enable          (1'b1),
    .highpass_enable (!offset_applied && (pattern_applied || !low_pass_div)),
    .n_int           (n_int),
    .n_frac          (n_frac),
    .word            (word),
    .dac_delay       (dac_delay),
    .modulus         (modulus),
    .dac_code        (dac_code),
    .n_clipped       (n_clipped),
    .dac_clipped     (dac_clipped)
  );

endmodule

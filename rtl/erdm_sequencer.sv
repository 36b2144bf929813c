// =============================================================================
// erdm_sequencer.sv     start-up, lock and recovery sequence on clk_ref
// =============================================================================

`timescale 1ns/1ps

module erdm_sequencer (
  input  logic        clk_ref,
  input  logic        rst_n,

  input  logic        start,
  input  logic        channel_write,
  input  logic        modulation_enable,
  input  logic        retrain_request,
  input  logic        recalibrate_request,
  input  logic        clear_lock_lost,
  input  logic        clear_train_timeout,
  input  logic [47:0] icp_table,
  input  logic [3:0]  band,
  input  logic        in_window,
  input  logic        ref_lost,
  input  logic        search_done,
  input  logic        trim_valid,
  input  logic [3:0]  trim_band,
  input  logic        trained,
  input  logic        scaling,
  input  logic        calibrating,

  output logic [3:0]  state,
  output logic        biasing,
  output logic        begin_calibration,
  output logic        searching,
  output logic        search_offset,
  output logic        begin_search,
  output logic        training,
  output logic        begin_training,
  output logic        modulation,
  output logic        vtune_preset,
  output logic        pump_request,
  output logic        div_restart,
  output logic        dac_enable,
  output logic [2:0]  icp,
  output logic        locked,
  output logic        lock_lost,
  output logic        train_timeout,
  output logic        train_expired
);

  localparam logic [3:0] IDLE           = 4'd0;
  localparam logic [3:0] BIAS           = 4'd1;
  localparam logic [3:0] BAND_SEARCH    = 4'd2;
  localparam logic [3:0] RELEASE        = 4'd3;
  localparam logic [3:0] LOCK_DETECT    = 4'd4;
  localparam logic [3:0] TRAIN          = 4'd5;
  localparam logic [3:0] READY          = 4'd6;
  localparam logic [3:0] REFERENCE_LOSS = 4'd7;

  localparam int BIAS_CYCLES    = 260;
  localparam int FLUSH_CYCLES   = 32;
  localparam int RESTART_CYCLES = 8;
  localparam int LOCK_CYCLES    = 64;
  localparam int SETTLE_CYCLES  = 1024;
  localparam int MISS_CYCLES    = 4;

  // The model's training ends within about 5 ms (650,000 cycles) at each
  // band end, so the limit of 2^21 cycles (16.1 ms) leaves a factor of three.
  localparam int TRAIN_LIMIT_CYCLES = 2097152;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  logic [10:0] timer;
  logic [6:0]  window_count;
  logic [2:0]  miss_count;
  logic [20:0] train_time;
  logic        resume_search;
  logic        resume_bias;
  logic        train_over;
  logic        trim_fits;
  logic        lock_seen;
  logic        lock_missed;
  logic        pattern_time;

  assign biasing     = state == BIAS;
  assign searching   = state == BAND_SEARCH;
  assign trim_fits   = trim_valid && trim_band == band && !scaling;
  assign lock_seen   = in_window && window_count == 7'(LOCK_CYCLES - 1);
  assign lock_missed = !in_window && miss_count == 3'(MISS_CYCLES - 1);

  // Training holds the full pump current for SETTLE_CYCLES, because the
  // loop is still settling when the lock detector fires, and only then drops
  // to an eighth and starts the pattern.
  assign pattern_time = state == TRAIN && timer == 11'(SETTLE_CYCLES);
  assign train_over   = state == TRAIN && train_time == 21'(TRAIN_LIMIT_CYCLES - 1);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state             <= IDLE;
      timer             <= '0;
      train_time        <= '0;
      window_count      <= '0;
      miss_count        <= '0;
      resume_search     <= 1'b0;
      resume_bias       <= 1'b0;
      begin_search      <= 1'b0;
      begin_training    <= 1'b0;
      begin_calibration <= 1'b0;
      div_restart       <= 1'b0;
      locked            <= 1'b0;
      lock_lost         <= 1'b0;
      train_timeout     <= 1'b0;
      train_expired     <= 1'b0;
    end else begin
      begin_search      <= 1'b0;
      begin_training    <= 1'b0;
      begin_calibration <= 1'b0;

      if (clear_lock_lost)
        lock_lost <= 1'b0;
      if (clear_train_timeout)
        train_timeout <= 1'b0;

      // stop
      if (!start) begin
        state       <= IDLE;
        locked      <= 1'b0;
        div_restart <= 1'b0;
      end

      // reference lost, the clk_div side has already cut the pump
      else if (ref_lost && state != REFERENCE_LOSS && state != IDLE) begin
        state         <= REFERENCE_LOSS;
        resume_search <= state == BIAS || state == BAND_SEARCH;
        resume_bias   <= state == BIAS;
        locked        <= 1'b0;
        div_restart   <= 1'b0;
      end

      // new delay calibration, then a new search
      else if (recalibrate_request && state != IDLE && state != REFERENCE_LOSS) begin
        state             <= BIAS;
        timer             <= '0;
        begin_calibration <= 1'b1;
        locked            <= 1'b0;
        div_restart       <= 1'b0;
      end

      // new channel, which BIAS takes up when it ends
      else if (channel_write && state != IDLE && state != BIAS && state != REFERENCE_LOSS) begin
        state        <= BAND_SEARCH;
        begin_search <= 1'b1;
        locked       <= 1'b0;
        div_restart  <= 1'b0;
      end

      else begin
        case (state)
          IDLE: begin
            state             <= BIAS;
            timer             <= '0;
            begin_calibration <= 1'b1;
            train_timeout     <= 1'b0;
            train_expired     <= 1'b0;
          end

          // BIAS lasts until the delay calibration has ended as well
          BIAS: begin
            if (timer != 11'(BIAS_CYCLES - 1))
              timer <= timer + 11'd1;
            else if (!calibrating && !begin_calibration) begin
              state        <= BAND_SEARCH;
              begin_search <= 1'b1;
            end
          end

          BAND_SEARCH: begin
            timer <= '0;
            if (search_done && !begin_search)
              state <= RELEASE;
          end

          // The search offset leaves the word first and the pipeline runs
          // it out, then the divider restarts on a clk_ref edge. The pump is
          // enabled one cycle after that edge.
          RELEASE: begin
            timer <= timer + 11'd1;
            if (timer == 11'(FLUSH_CYCLES - 1))
              div_restart <= 1'b1;
            if (timer == 11'(FLUSH_CYCLES + RESTART_CYCLES - 1)) begin
              div_restart  <= 1'b0;
              state        <= LOCK_DETECT;
              window_count <= '0;
            end
          end

          LOCK_DETECT: begin
            window_count <= in_window ? window_count + 7'd1 : 7'd0;
            if (lock_seen) begin
              locked        <= 1'b1;
              miss_count    <= '0;
              timer         <= '0;
              state         <= trim_fits ? READY : TRAIN;
              train_time    <= '0;
              train_expired <= 1'b0;
            end
          end

          TRAIN, READY: begin
            miss_count <= in_window ? 3'd0 : miss_count + 3'd1;
            if (state == TRAIN && timer != 11'(SETTLE_CYCLES)) begin
              timer          <= timer + 11'd1;
              begin_training <= timer == 11'(SETTLE_CYCLES - 1);
            end
            if (state == TRAIN)
              train_time <= train_time + 21'd1;
            if (lock_missed) begin
              state        <= BAND_SEARCH;
              begin_search <= 1'b1;
              locked       <= 1'b0;
              lock_lost    <= 1'b1;
            end else if (pattern_time && trained && !begin_training)
              state <= READY;
            else if (train_over) begin
              state         <= READY;
              train_timeout <= 1'b1;
              train_expired <= 1'b1;
            end else if (state == READY && retrain_request) begin
              state         <= TRAIN;
              timer         <= '0;
              train_time    <= '0;
              train_expired <= 1'b0;
            end
          end

          // A channel written while the reference is away is searched for on
          // its return. A delay calibration cut short by the loss runs again
          // from its start, and a finished code is kept.
          REFERENCE_LOSS: begin
            timer <= '0;
            if (channel_write)
              resume_search <= 1'b1;
            if (recalibrate_request)
              resume_bias <= 1'b1;
            if (!ref_lost) begin
              if (resume_bias || recalibrate_request) begin
                state             <= BIAS;
                begin_calibration <= 1'b1;
              end else begin
                state        <= (resume_search || channel_write) ? BAND_SEARCH : RELEASE;
                begin_search <= resume_search || channel_write;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Analog controls
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      search_offset <= 1'b0;
      training      <= 1'b0;
      modulation    <= 1'b0;
      vtune_preset  <= 1'b1;
      pump_request  <= 1'b0;
      dac_enable    <= 1'b0;
      icp           <= 3'd4;
    end else begin
      search_offset <= state == BAND_SEARCH;
      training      <= pattern_time;
      modulation    <= state == READY && modulation_enable;
      vtune_preset  <= state == IDLE || state == BIAS || state == BAND_SEARCH;
      pump_request  <= state == LOCK_DETECT || state == TRAIN || state == READY;
      dac_enable    <= state != IDLE;
      icp           <= pattern_time ? 3'd0 : icp_table[3*band +: 3];
    end
  end

endmodule

// =============================================================================
// erdm_registers.sv     register block on clk_ref
// =============================================================================

`timescale 1ns/1ps

// -----------------------------------------------------------------------------
// Register map
// -----------------------------------------------------------------------------
//
//  Addr  Name       Bits    Access  Reset     Field
//  ----  ---------  ------  ------  --------  --------------------------------
//  0x0   CHANNEL    24:20   RW      27        n_int, integer part of N
//                   19:0    RW      0         n_frac, in 2^-20
//  0x1   CONTROL    0       RW      0         start
//                   1       RW      0         mode, 0 two-point, 1 low-pass
//                   2       RW      0         modulation enable
//                   3       W1      0         retrain request, taken in
//                                             READY only, reads 0
//                   4       RW      0         burst tracking enable
//  0x2   ICP_LOW    23:0    RW      0x924924  icp of bands 0 to 7, band b at
//                                             bits 3b+2:3b
//  0x3   ICP_HIGH   23:0    RW      0x924924  icp of bands 8 to 15, band b at
//                                             bits 3(b-8)+2:3(b-8)
//  0x4   TRIM       6:0     RW      42        trim code, a write forces it
//                   7       RW      0         trim valid, a write of 1 takes
//                                             the code as trained for the
//                                             present channel and band
//  0x5   WINDOW     22:0    RW      7340      training window half-width, in
//                                             2^-20 oscillator cycles
//  0x6   STATUS     0       R       0         locked
//                   1       R, W1C  0         lock_lost
//                   2       R, W1C  0         trim_out_of_range
//                   3       R       0         mode in use, 1 low-pass
//                   4       R       0         ref_lost
//                   5       R, W1C  0         train_timeout, TRAIN ran out
//                                             of time
//                   11:8    R       0         sequencer state
//                   15:12   R       8         band
//  0x7   DAC_DELAY  2:0     RW      3         dac_code delay, clk_div cycles
//  0x8   LEAD_TRIM  4:0     R       16        lead delay trim code
//                   8       W1      0         recalibrate, back to BIAS,
//                                             reads 0
//                   9       R       0         calibration running
//  0x9-  none               R       0
//
//  reg_rdata is registered and follows reg_addr one clk_ref cycle later.
//  Writes take effect on the clk_ref edge that samples reg_we.
//
//  Sequencer states: 0 IDLE, 1 BIAS, 2 BAND_SEARCH, 3 RELEASE,
//  4 LOCK_DETECT, 5 TRAIN, 6 READY, 7 REFERENCE_LOSS.

module erdm_registers (
  input  logic        clk_ref,
  input  logic        rst_n,

  input  logic [3:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata,

  output logic [4:0]  n_int,
  output logic [19:0] n_frac,
  output logic        channel_write,
  output logic        start,
  output logic        low_pass_request,
  output logic        modulation_enable,
  output logic        retrain_request,
  output logic        burst_tracking,
  output logic [47:0] icp_table,
  output logic        trim_write,
  output logic [6:0]  trim_write_code,
  output logic        trim_write_valid,
  output logic [22:0] window,
  output logic [2:0]  dac_delay,
  output logic        clear_lock_lost,
  output logic        clear_out_of_range,
  output logic        clear_train_timeout,
  output logic        recalibrate_request,

  input  logic [6:0]  trim_code,
  input  logic        trim_valid,
  input  logic        locked,
  input  logic        lock_lost,
  input  logic        trim_out_of_range,
  input  logic        low_pass,
  input  logic        ref_lost,
  input  logic        train_timeout,
  input  logic [4:0]  lead_trim,
  input  logic        calibrating,
  input  logic [3:0]  state,
  input  logic [3:0]  band
);

  // ---------------------------------------------------------------------------
  // Addresses
  // ---------------------------------------------------------------------------

  localparam logic [3:0] ADDR_CHANNEL   = 4'h0;
  localparam logic [3:0] ADDR_CONTROL   = 4'h1;
  localparam logic [3:0] ADDR_ICP_LOW   = 4'h2;
  localparam logic [3:0] ADDR_ICP_HIGH  = 4'h3;
  localparam logic [3:0] ADDR_TRIM      = 4'h4;
  localparam logic [3:0] ADDR_WINDOW    = 4'h5;
  localparam logic [3:0] ADDR_STATUS    = 4'h6;
  localparam logic [3:0] ADDR_DAC_DELAY = 4'h7;
  localparam logic [3:0] ADDR_LEAD_TRIM = 4'h8;

  localparam logic [23:0] ICP_RESET    = 24'h924924;
  localparam logic [22:0] WINDOW_RESET = 23'd7340;

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  logic write_channel, write_control, write_trim, write_status, write_lead_trim;

  assign write_channel   = reg_we && reg_addr == ADDR_CHANNEL;
  assign write_control   = reg_we && reg_addr == ADDR_CONTROL;
  assign write_trim      = reg_we && reg_addr == ADDR_TRIM;
  assign write_status    = reg_we && reg_addr == ADDR_STATUS;
  assign write_lead_trim = reg_we && reg_addr == ADDR_LEAD_TRIM;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      n_int             <= 5'd27;
      n_frac            <= '0;
      start             <= 1'b0;
      low_pass_request  <= 1'b0;
      modulation_enable <= 1'b0;
      burst_tracking    <= 1'b0;
      icp_table         <= {ICP_RESET, ICP_RESET};
      window            <= WINDOW_RESET;
      dac_delay         <= 3'd3;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CHANNEL:   {n_int, n_frac} <= reg_wdata[24:0];
        ADDR_CONTROL: begin
          start             <= reg_wdata[0];
          low_pass_request  <= reg_wdata[1];
          modulation_enable <= reg_wdata[2];
          burst_tracking    <= reg_wdata[4];
        end
        ADDR_ICP_LOW:   icp_table[23:0]  <= reg_wdata[23:0];
        ADDR_ICP_HIGH:  icp_table[47:24] <= reg_wdata[23:0];
        ADDR_WINDOW:    window           <= reg_wdata[22:0];
        ADDR_DAC_DELAY: dac_delay        <= reg_wdata[2:0];
        default: ;
      endcase
    end
  end

  // one-cycle strobes
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      channel_write       <= 1'b0;
      retrain_request     <= 1'b0;
      trim_write          <= 1'b0;
      trim_write_code     <= '0;
      trim_write_valid    <= 1'b0;
      clear_lock_lost     <= 1'b0;
      clear_out_of_range  <= 1'b0;
      clear_train_timeout <= 1'b0;
      recalibrate_request <= 1'b0;
    end else begin
      channel_write       <= write_channel;
      retrain_request     <= write_control && reg_wdata[3];
      trim_write          <= write_trim;
      trim_write_code     <= write_trim ? reg_wdata[6:0] : trim_write_code;
      trim_write_valid    <= write_trim && reg_wdata[7];
      clear_lock_lost     <= write_status && reg_wdata[1];
      clear_out_of_range  <= write_status && reg_wdata[2];
      clear_train_timeout <= write_status && reg_wdata[5];
      recalibrate_request <= write_lead_trim && reg_wdata[8];
    end
  end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  logic [31:0] read_value;

  assign read_value =
      reg_addr == ADDR_CHANNEL   ? {7'd0, n_int, n_frac}
    : reg_addr == ADDR_CONTROL   ? {27'd0, burst_tracking, 1'b0, modulation_enable,
                                    low_pass_request, start}
    : reg_addr == ADDR_ICP_LOW   ? {8'd0, icp_table[23:0]}
    : reg_addr == ADDR_ICP_HIGH  ? {8'd0, icp_table[47:24]}
    : reg_addr == ADDR_TRIM      ? {24'd0, trim_valid, trim_code}
    : reg_addr == ADDR_WINDOW    ? {9'd0, window}
    : reg_addr == ADDR_STATUS    ? {16'd0, band, state, 2'b00, train_timeout, ref_lost,
                                    low_pass, trim_out_of_range, lock_lost, locked}
    : reg_addr == ADDR_DAC_DELAY ? {29'd0, dac_delay}
    : reg_addr == ADDR_LEAD_TRIM ? {22'd0, calibrating, 4'd0, lead_trim}
    :                              32'd0;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;
  end

endmodule

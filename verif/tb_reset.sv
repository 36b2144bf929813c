// =============================================================================
// tb_reset.sv           unknown outputs of the logic top after reset
// =============================================================================

`timescale 1ns/1ps

module tb_reset;

  // A non-zero PLANT_UNKNOWN forces an x onto one bit of dac_trim, to show
  // that the count sees it.
  parameter int PLANT_UNKNOWN = 0;

  localparam int OUTPUTS = 18;

  logic        clk_ref      = 1'b0;
  logic        clk_div      = 1'b0;
  logic        rst_n        = 1'b0;
  logic        lead         = 1'b0;
  logic        in_window    = 1'b0;
  logic        lead_cal_clk = 1'b0;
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
  wire              locked;
  wire              lock_lost;
  wire              trim_out_of_range;
  wire              mode;
  wire              ref_lost;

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

  // unrelated phases
  initial forever #3.845 clk_ref = ~clk_ref;
  initial begin
    #1.37;
    forever #3.85 clk_div = ~clk_div;
  end

  // ---------------------------------------------------------------------------
  // Count
  // ---------------------------------------------------------------------------

  function automatic bit unknown(input logic [31:0] value, input int width);
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        return 1'b1;
    return 1'b0;
  endfunction

  int reset_unknowns;

  task automatic count_unknowns();
    reset_unknowns = 0;
    reset_unknowns += unknown(tx_request, 1);
    reset_unknowns += unknown(reg_rdata, 32);
    reset_unknowns += unknown(band, 4);
    reset_unknowns += unknown(icp, 3);
    reset_unknowns += unknown(vtune_preset, 1);
    reset_unknowns += unknown(div_restart, 1);
    reset_unknowns += unknown(pump_enable, 1);
    reset_unknowns += unknown(lead_trim, 5);
    reset_unknowns += unknown(lead_cal, 1);
    reset_unknowns += unknown(modulus, 4);
    reset_unknowns += unknown(dac_code, 9);
    reset_unknowns += unknown(dac_trim, 7);
    reset_unknowns += unknown(dac_enable, 1);
    reset_unknowns += unknown(locked, 1);
    reset_unknowns += unknown(lock_lost, 1);
    reset_unknowns += unknown(trim_out_of_range, 1);
    reset_unknowns += unknown(mode, 1);
    reset_unknowns += unknown(ref_lost, 1);
  endtask

  initial begin
    if (PLANT_UNKNOWN != 0)
      force dac_trim = 7'b000000x;

    #100;
    rst_n = 1'b1;
    repeat (8) @(posedge clk_ref);
    repeat (8) @(posedge clk_div);
    #1;
    count_unknowns();
    $display("outputs checked = %0d", OUTPUTS);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule

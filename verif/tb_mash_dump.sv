// =============================================================================
// tb_mash_dump.sv       datapath outputs cycle by cycle for the model
// =============================================================================

`timescale 1ns/1ps

module tb_mash_dump;

  localparam int WORD_BITS = 19;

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
  // Stimulus file, one clk_div edge a line
  // ---------------------------------------------------------------------------

  // Each line holds n_int n_frac word enable highpass_enable dac_delay hold.
  // Inputs change on the falling edge and outputs are printed on the next
  // falling edge, after the rising edge that took them.
  string path;
  int    handle;
  int    fields;
  int    cycle;
  int    value_int, value_frac, value_word, value_enable, value_highpass;
  int    value_delay, value_hold;

  initial begin
    if (!$value$plusargs("stimulus=%s", path)) begin
      $display("ERROR no +stimulus file");
      $finish;
    end
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end

    repeat (3) @(negedge clk_div);
    rst_n = 1'b1;

    cycle = 0;
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%d %d %d %d %d %d %d\n", value_int, value_frac,
                       value_word, value_enable, value_highpass, value_delay,
                       value_hold);
      if (fields != 7) begin
        if (fields > 0)
          $display("ERROR line %0d holds %0d fields", cycle + 1, fields);
        break;
      end

      n_int           = value_int;
      n_frac          = value_frac;
      word            = value_word;
      enable          = value_enable;
      highpass_enable = value_highpass;
      dac_delay       = value_delay;
      hold            = value_hold;

      @(negedge clk_div);
      $display("CYCLE %0d %0d %0d %0d %0d", cycle, modulus, dac_code, n_clipped,
               dac_clipped);
      cycle++;
    end

    $fclose(handle);
    $display("DONE %0d", cycle);
    $finish;
  end

endmodule

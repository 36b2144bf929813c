// =============================================================================
// bit_fifo.sv           four-bit gray-pointer FIFO, clk_ref to clk_div
// =============================================================================

`timescale 1ns/1ps

module bit_fifo (
  input  logic clk_ref,
  input  logic rst_ref_n,
  input  logic tx_data,
  input  logic tx_valid,
  output logic tx_request,

  input  logic clk_div,
  input  logic rst_div_n,
  input  logic pop,
  output logic bit_value,
  output logic bit_ready
);

  // ---------------------------------------------------------------------------
  // Write side, clk_ref
  // ---------------------------------------------------------------------------

  logic [3:0] storage;
  logic [2:0] write_binary, write_gray, write_gray_div;
  logic [2:0] read_binary, read_gray, read_gray_ref;
  logic       push;

  // Full when the pointers differ in the two top bits of the gray code only.
  assign tx_request = write_gray != {~read_gray_ref[2:1], read_gray_ref[0]};
  assign push       = tx_valid && tx_request;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      storage      <= '0;
      write_binary <= '0;
      write_gray   <= '0;
    end else if (push) begin
      storage[write_binary[1:0]] <= tx_data;
      write_binary               <= write_binary + 3'd1;
      write_gray                 <= (write_binary + 3'd1) ^ ((write_binary + 3'd1) >> 1);
    end
  end

  sync2 #(.WIDTH(3)) read_pointer_sync (
    .clk   (clk_ref),
    .rst_n (rst_ref_n),
    .d     (read_gray),
    .q     (read_gray_ref)
  );

  // ---------------------------------------------------------------------------
  // Read side, clk_div
  // ---------------------------------------------------------------------------

  assign bit_ready = read_gray != write_gray_div;

  // The entry is read after its pointer has crossed, so the storage flop has
  // been stable for at least two clk_div cycles.
  assign bit_value = storage[read_binary[1:0]];

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      read_binary <= '0;
      read_gray   <= '0;
    end else if (pop && bit_ready) begin
      read_binary <= read_binary + 3'd1;
      read_gray   <= (read_binary + 3'd1) ^ ((read_binary + 3'd1) >> 1);
    end
  end

  sync2 #(.WIDTH(3)) write_pointer_sync (
    .clk   (clk_div),
    .rst_n (rst_div_n),
    .d     (write_gray),
    .q     (write_gray_div)
  );

endmodule

// =============================================================================
// tb_bit_fifo.sv        bit FIFO and shaper across the two clocks
// =============================================================================

`timescale 1ns/1ps

module tb_bit_fifo;

  `include "gmsk_pulse.svh"

  parameter  real REF_HALF = 3.845;
  parameter  real DIV_HALF = 3.850;
  localparam int  BITS     = 100;

  logic clk_ref   = 1'b0;
  logic clk_div   = 1'b0;
  logic rst_n     = 1'b0;
  logic tx_data   = 1'b0;
  logic tx_valid  = 1'b0;
  logic modulation_on = 1'b0;
  logic tx_request;
  logic pop, bit_ready, bit_value;
  logic signed [11:0] word;

  int passed = 0;
  int failed = 0;

  logic rst_ref_n, rst_div_n;

  reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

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

  gmsk_shaper shaper (
    .clk_div       (clk_div),
    .rst_n         (rst_div_n),
    .modulation_on (modulation_on),
    .bit_ready     (bit_ready),
    .bit_value     (bit_value),
    .pop           (pop),
    .word          (word)
  );

  always #(REF_HALF) clk_ref = ~clk_ref;

  initial begin
    #1.3;
    forever #(DIV_HALF) clk_div = ~clk_div;
  end

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok) passed++; else failed++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // ---------------------------------------------------------------------------
  // Host on clk_ref
  // ---------------------------------------------------------------------------

  bit sent [BITS];
  int next_bit = 0;

  // fixed pseudo-random pattern
  initial begin
    int seed;
    seed = 11;
    for (int i = 0; i < BITS; i++)
      sent[i] = $urandom(seed) % 2;
  end

  // A bit is taken on a clk_ref edge that sees tx_valid and tx_request.
  always @(posedge clk_ref) begin
    if (rst_ref_n && tx_valid && tx_request)
      next_bit <= next_bit + 1;
  end

  always @(negedge clk_ref) begin
    tx_valid <= rst_ref_n && next_bit < BITS;
    tx_data  <= (next_bit < BITS) ? sent[next_bit] : 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Shaper monitor on clk_div
  // ---------------------------------------------------------------------------

  int  received [$];
  int  boundary [$];
  int  symbols  [$];
  int  edge_index = 0;
  localparam int EDGES = 120000;
  int  word_at  [EDGES];

  always @(posedge clk_div) begin
    if (shaper.bit_boundary) begin
      boundary.push_back(edge_index);
      symbols.push_back(pop ? (bit_value ? 1 : -1) : 0);
      if (pop)
        received.push_back(bit_value);
    end
    edge_index++;
    if (edge_index < EDGES)
      #0.1 word_at[edge_index] = word;
  end

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    int errors;
    int lost;
    int word_errors;
    int words_checked;
    int first_error;
    string detail;

    repeat (5) @(posedge clk_ref);
    rst_n = 1'b1;

    wait (next_bit == 4);
    repeat (8) @(posedge clk_div);
    modulation_on = 1'b1;

    while (received.size() < BITS) @(posedge clk_div);
    repeat (5 * 480) @(posedge clk_div);
    modulation_on = 1'b0;
    repeat (4 * 480) @(posedge clk_div);

    // bits in order, none lost or repeated
    errors = 0;
    for (int i = 0; i < received.size() && i < BITS; i++)
      if (received[i] != sent[i]) errors++;
    lost = 0;
    for (int i = 0; i < symbols.size() && i < BITS; i++)
      if (symbols[i] == 0) lost++;
    verdict("bit fifo order", received.size() == BITS && errors == 0 && lost == 0,
            $sformatf("%0d of %0d bits popped, %0d out of order, %0d gaps in the burst, clk_ref %0.2f ns, clk_div %0.2f ns",
                      received.size(), BITS, errors, lost, 2 * REF_HALF, 2 * DIV_HALF));

    // every sample word against the pulse sum
    word_errors   = 0;
    words_checked = 0;
    first_error   = -1;
    for (int n = 0; n + 1 < boundary.size(); n++) begin
      for (int p = 0; p < 16; p++) begin
        int expected;
        int at;
        expected = 0;
        for (int k = 0; k < 4; k++)
          if (n - k >= 0)
            expected += symbols[n - k] * int'(gmsk_pulse(6'(16 * k + p)));
        at = boundary[n] + 30 * p + 20;
        if (at >= EDGES) continue;
        words_checked++;
        if (word_at[at] != expected) begin
          word_errors++;
          if (first_error < 0) first_error = n * 16 + p;
        end
      end
    end
    if (word_errors == 0)
      detail = $sformatf("%0d words checked against the pulse sum, none wrong", words_checked);
    else
      detail = $sformatf("%0d words checked against the pulse sum, %0d wrong, first at sample %0d",
                         words_checked, word_errors, first_error);
    verdict("shaper words", words_checked >= 16 * BITS && word_errors == 0, detail);

    verdict("shaper idle word", word == 0, $sformatf("word %0d after the burst", word));

    $display("bit_fifo: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL bit fifo: time-out");
    $display("bit_fifo: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule

// =============================================================================
// loop_cosim.sv         datapath and divider count for the loop decks
// =============================================================================

`timescale 1ns/1ps

// The Icarus shim maps the nodes in each d_cosim bracket onto a vector from
// its most significant bit down. Both vectors are therefore concatenations in
// bracket order:
//   [clk_div update rst_n step]
//   [modulus3 .. modulus0  dac_code8 .. dac_code0  boundary16 .. boundary0  highpass]
module loop_cosim #(
  parameter int N_A_INT        = 27,
  parameter int N_A_FRAC       = 0,
  parameter int WORD_A         = 0,
  parameter int N_B_INT        = 27,
  parameter int N_B_FRAC       = 0,
  parameter int WORD_B         = 0,
  parameter int DAC_DELAY      = 0,
  parameter int PREROLL        = 0,
  parameter int BOUNDARY_START = 64,
  parameter int MODULUS_AHEAD  = 0
) (
  input  wire [3:0]  in_bits,
  output wire [30:0] out_bits
);

  localparam int WORD_BITS = 19;

  // A word sampled by the step synchronizer reaches the modulus register
  // seven clk_div edges later: total, fraction split, first MASH stage, two
  // carry delays, MASH output and modulus. The integer path is matched.
  localparam int MODULUS_LATENCY = 7;

  wire clk_div = in_bits[3];
  wire update  = in_bits[2];
  wire rst_n   = in_bits[1];
  wire step    = in_bits[0];

  // ---------------------------------------------------------------------------
  // Preroll
  // ---------------------------------------------------------------------------

  // The datapath first runs PREROLL cycles of a 4 ps internal clock, so the
  // MASH and the pipeline hold a steady state of channel A when clk_div takes
  // over. The switch waits for clk_div low to avoid a false edge.
  // The datapath is reset by a pulse when rst_n rises, since no clk_div edge
  // may come while rst_n is low. Before that, clk_div edges reset it as
  // without a preroll.
  logic preroll_clk;
  logic preroll_done;
  logic start_n;
  wire  datapath_clk   = (preroll_done || rst_n !== 1'b1) ? clk_div : preroll_clk;
  wire  datapath_rst_n = rst_n && start_n;

  initial begin
    preroll_clk  = 1'b0;
    preroll_done = (PREROLL == 0);
    start_n      = 1'b1;
    if (PREROLL > 0) begin
      wait (rst_n === 1'b1);
      #0.002 start_n = 1'b0;
      #0.002 start_n = 1'b1;
      repeat (PREROLL) begin
        #0.002 preroll_clk = 1'b1;
        #0.002 preroll_clk = 1'b0;
      end
      wait (clk_div === 1'b0);
      preroll_done = 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Step synchronizer
  // ---------------------------------------------------------------------------

  logic [1:0] step_sync;

  always_ff @(posedge datapath_clk or negedge datapath_rst_n) begin
    if (!datapath_rst_n)
      step_sync <= '0;
    else
      step_sync <= {step_sync[0], step};
  end

  // ---------------------------------------------------------------------------
  // Channel and word sets
  // ---------------------------------------------------------------------------

  logic [4:0]                  n_int;
  logic [19:0]                 n_frac;
  logic signed [WORD_BITS-1:0] word;

  assign n_int  = step_sync[1] ? 5'(N_B_INT)          : 5'(N_A_INT);
  assign n_frac = step_sync[1] ? 20'(N_B_FRAC)        : 20'(N_A_FRAC);
  assign word   = step_sync[1] ? WORD_BITS'(WORD_B)   : WORD_BITS'(WORD_A);

  // ---------------------------------------------------------------------------
  // Datapath
  // ---------------------------------------------------------------------------

  logic [3:0]        modulus;
  logic signed [8:0] dac_code;

  mod_datapath #(.WORD_BITS(WORD_BITS)) datapath (
    .clk_div         (datapath_clk),
    .rst_n           (datapath_rst_n),
    .hold            (1'b0),
    .enable          (1'b1),
    .highpass_enable (1'b1),
    .n_int           (n_int),
    .n_frac          (n_frac),
    .word            (word),
    .dac_delay       (3'(DAC_DELAY)),
    .modulus         (modulus),
    .dac_code        (dac_code),
    .n_clipped       (),
    .dac_clipped     ()
  );

  // ---------------------------------------------------------------------------
  // Ideal high-pass point of the reference run
  // ---------------------------------------------------------------------------

  // Rises with the first modulus that carries the step's word.
  logic [MODULUS_LATENCY-1:0] step_line;

  always_ff @(posedge datapath_clk or negedge datapath_rst_n) begin
    if (!datapath_rst_n)
      step_line <= '0;
    else
      step_line <= {step_line[MODULUS_LATENCY-2:0], step_sync[1]};
  end

  // ---------------------------------------------------------------------------
  // Divider count
  // ---------------------------------------------------------------------------

  // The boundary runs free of the datapath reset, so the model's divider
  // keeps counting 16 + P while the datapath is held.
  logic [16:0] boundary;
  integer      edges_file;

  initial begin
    boundary   = 17'(BOUNDARY_START);
    edges_file = $fopen("edges.txt", "w");
  end

  // d_cosim may start its inputs from an unknown level, so only clean
  // rising edges count.
  always @(posedge update)
    if (update === 1'b1 && !$isunknown(modulus))
      boundary <= boundary + 17'(16 + modulus);

  // one line an edge: time, boundary crossed, modulus in force after it
  wire [4:0] divide_by = 5'd16 + 5'(modulus);
  realtime   edge_time;

  always @(posedge clk_div) begin
    if (clk_div === 1'b1) begin
      edge_time = $realtime;
      $fstrobe(edges_file, "%.4f %0d %0d %0d", edge_time, boundary, divide_by, preroll_done);
    end
  end

  always @(posedge preroll_clk) begin
    edge_time = $realtime;
    $fstrobe(edges_file, "%.4f %0d %0d %0d", edge_time, boundary, divide_by, preroll_done);
  end

  // With MODULUS_AHEAD the modulus bits carry the register's next value, so
  // that kit flip-flops on clk_div can stand in for the modulus register.
  wire [3:0] modulus_out = MODULUS_AHEAD ? datapath.modulus_sum[3:0] : modulus;

  // The outputs hold through the preroll. Each change of an output is a
  // time point of the analog run, and the preroll's would be some 2,700.
  assign out_bits = preroll_done ? {modulus_out, dac_code, boundary, step_line[MODULUS_LATENCY-1]}
                                 : {4'd0, 9'd0, boundary, 1'b0};

endmodule

// =============================================================================
// logic_latch_undriven.sv  synthesis check case, latch and open output
// =============================================================================

// Deliberately wrong: y is a latch and z has no driver. The synthesis
// check of the logic tests must report both.
module logic_latch_undriven (
  input  logic a,
  input  logic b,
  output logic y,
  output logic z,
  output logic w
);

  always_latch
    if (a)
      y = b;

  assign w = a;

endmodule

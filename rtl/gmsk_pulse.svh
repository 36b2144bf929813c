// Generated file, do not edit. Made by: python3 model/gmsk.py
// =============================================================================
// gmsk_pulse.svh        GMSK pulse table, BT 0.3, four-bit span
// =============================================================================

// Entry 16 k + phase weights the bit sent k bits ago at that sample phase.
// The four entries of every phase sum to 1092. Entry i sits in
// GMSK_PULSE[12 i +: 12], listed here from entry 63 down to entry 0.
localparam logic [767:0] GMSK_PULSE = {
     12'sd0,    12'sd1,    12'sd1,    12'sd2,    12'sd3,    12'sd5,    12'sd7,   12'sd11,
    12'sd15,   12'sd22,   12'sd31,   12'sd42,   12'sd57,   12'sd75,   12'sd98,  12'sd125,
   12'sd157,  12'sd195,  12'sd237,  12'sd284,  12'sd336,  12'sd390,  12'sd447,  12'sd505,
   12'sd561,  12'sd616,  12'sd666,  12'sd711,  12'sd749,  12'sd779,  12'sd798,  12'sd810,
   12'sd810,  12'sd798,  12'sd779,  12'sd749,  12'sd711,  12'sd666,  12'sd616,  12'sd561,
   12'sd505,  12'sd447,  12'sd390,  12'sd336,  12'sd284,  12'sd237,  12'sd195,  12'sd157,
   12'sd125,   12'sd98,   12'sd75,   12'sd57,   12'sd42,   12'sd31,   12'sd22,   12'sd15,
    12'sd11,    12'sd7,    12'sd5,    12'sd3,    12'sd2,    12'sd1,    12'sd1,    12'sd0
};

function automatic logic signed [11:0] gmsk_pulse(input logic [5:0] index);
  return GMSK_PULSE[12*index +: 12];
endfunction

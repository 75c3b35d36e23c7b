// ============================================================================
//  guasm_level_choice.sv
//  Segment choice, rounding and limits of a reading
// ============================================================================

// Each lane holds its segment's level, excess + MIDSCALE, as a sum and a
// carry word (modulo 2^30). The two lines cross at the 1.80 V count, so the
// segment that comparing N * Wc with C2 * Wr would pick has the lower level
// when the lower segment is steeper and the higher level otherwise.
// Comparing levels orders the excesses exactly, since neither overflows.
//
// The levels, their comparison and the slope comparison are plain adders
// timed as multicycle paths, since the merged words and the slopes hold
// still until the reading is taken. The flow synthesises the module on its
// own, so that these long adders do not set the mapper's critical delay for
// the one-cycle logic around them.

module guasm_level_choice (
  input  logic [29:0] sum_1,
  input  logic [29:0] carry_1,
  input  logic [29:0] sum_2,
  input  logic [29:0] carry_2,
  input  logic [27:0] slope_1,
  input  logic [27:0] slope_2,
  output logic [14:0] limited         // 1/4 LSB dropped, 0 to 7FFF
);

  logic [29:0] level_1;
  logic [29:0] level_2;
  logic        first_smaller;
  logic        lower_steeper;
  logic [29:0] level;
  logic [1:0]  unused_fraction;

  assign level_1       = sum_1 + carry_1;
  assign level_2       = sum_2 + carry_2;
  assign first_smaller = $signed(level_1) < $signed(level_2);
  assign lower_steeper = slope_1 >= slope_2;
  assign level         = (lower_steeper == first_smaller) ? level_1 : level_2;

  assign unused_fraction = level[1:0];

  // A negative level reads 0 and one beyond 15 bits reads full scale
  always_comb begin
    if (level[29])
      limited = 15'd0;
    else if (|level[28:17])
      limited = 15'h7FFF;
    else
      limited = level[16:2];
  end

endmodule

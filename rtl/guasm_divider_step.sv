// ============================================================================
//  guasm_divider_step.sv
//  One step of the converter's restoring divider
// ============================================================================

// The trial shifts the remainder up by the next dividend bit and subtracts
// the divisor; the difference is kept if it fits. This is the converter's
// one-cycle loop. The flow synthesises the module on its own, because in the
// flattened logic the plain adders timed as multicycle paths set the
// mapper's critical delay, and the loop was then mapped with a ripple
// borrow that missed the slow library's clk period.

module guasm_divider_step (
  input  logic [15:0] remainder,
  input  logic        next_bit,
  input  logic [15:0] divisor,
  output logic        fits,
  output logic [15:0] next_remainder
);

  logic [16:0] trial;
  logic [15:0] difference;
  logic        borrow;
  logic        unused_difference_msb;

  assign trial = {remainder, next_bit};
  assign {borrow, unused_difference_msb, difference} = {1'b0, trial} - {2'b00, divisor};

  // A kept difference is below the divisor, so it fits 16 bits unless the
  // quotient has overflowed, which the first trial detects.
  assign fits           = !borrow;
  assign next_remainder = borrow ? trial[15:0] : difference;

endmodule

// ============================================================================
//  guasm_divider_operands.sv
//  Count steps and the 45-times products that the divider's jobs take
// ============================================================================

// Plain adders on counts and lengths that hold still, timed as multicycle
// paths into the divider's load. The flow synthesises the module on its
// own, so that these long adders do not set the mapper's critical delay for
// the one-cycle logic around them.

module guasm_divider_operands (
  input  logic [15:0] cal_count_1,
  input  logic [15:0] cal_count_2,
  input  logic [15:0] cal_count_3,
  input  logic [12:0] cal_length,
  output logic [15:0] count_step_1,   // C2 - C1
  output logic [15:0] count_step_2,   // C3 - C2
  output logic [18:0] length_x45,     // 45 * Wc
  output logic [22:0] count_x45       // 45 * C2, all 22 bits of a 16-bit count
);

  logic [15:0] length_x5;
  logic [18:0] count_x5;

  assign count_step_1 = cal_count_2 - cal_count_1;
  assign count_step_2 = cal_count_3 - cal_count_2;
  assign length_x5    = {3'b000, cal_length} + {1'b0, cal_length, 2'b00};
  assign length_x45   = {3'b000, length_x5} + {length_x5, 3'b000};
  assign count_x5     = {3'b000, cal_count_2} + {1'b0, cal_count_2, 2'b00};
  assign count_x45    = {4'b0000, count_x5} + {1'b0, count_x5, 3'b000};

endmodule

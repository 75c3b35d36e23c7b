// ============================================================================
//  guasm_divider.sv
//  Sequential restoring divider, one quotient bit a cycle
// ============================================================================

module guasm_divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [1:0]  size,
  input  logic [41:0] dividend,
  input  logic [15:0] divisor,
  output logic        done,
  output logic        overflow,
  output logic [41:0] quotient
);

  localparam logic [1:0] SHORT  = 2'd0;    // 18 quotient bits
  localparam logic [1:0] MEDIUM = 2'd1;    // 28 quotient bits

  logic        busy;
  logic        first;
  logic [5:0]  step;
  logic [15:0] remainder;
  logic        head_high;
  logic [15:0] divisor_held;

  // ---------------------------------------------------------------------------
  //  Start
  // ---------------------------------------------------------------------------

  // Quotient bits above the result width are never computed. The part of the
  // dividend above it (the head) becomes the first remainder, and the
  // quotient has overflowed exactly when the head is not below the divisor.
  // A zero divisor therefore always overflows. The head's bits above the
  // divisor width are kept as one flag.
  logic [23:0] head;
  logic [41:0] tail;
  logic [5:0]  bits;

  always_comb begin
    case (size)
      SHORT: begin
        head = dividend[41:18];
        tail = {dividend[17:0], 24'd0};
        bits = 6'd18;
      end
      MEDIUM: begin
        head = {10'd0, dividend[41:28]};
        tail = {dividend[27:0], 14'd0};
        bits = 6'd28;
      end
      default: begin                        // 42 quotient bits
        head = '0;
        tail = dividend;
        bits = 6'd42;
      end
    endcase
  end

  // ---------------------------------------------------------------------------
  //  Trial subtraction
  // ---------------------------------------------------------------------------

  // The shift register holds the head's low bit above the rest of the
  // dividend, so the first busy cycle tries the head itself and gives the
  // overflow test from the same subtractor. Every later cycle tries the
  // remainder shifted up by one dividend bit and keeps the difference if it
  // fits.
  logic [42:0] shifter;
  logic [16:0] trial;
  logic [15:0] difference;
  logic        borrow;
  logic        unused_difference_msb;

  assign trial    = {remainder, shifter[42]};
  assign quotient = shifter[41:0];
  assign {borrow, unused_difference_msb, difference} = {1'b0, trial} - {2'b00, divisor_held};

  // ---------------------------------------------------------------------------
  //  Registers
  // ---------------------------------------------------------------------------

  // The dividend shifts out of the top of the shift register as the
  // quotient bits shift in at the bottom, so a short quotient leaves zeros
  // above its width. A kept difference is below the divisor, so it fits the
  // remainder unless the quotient has overflowed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder    <= '0;
      head_high    <= 1'b0;
      divisor_held <= '0;
      shifter      <= '0;
      overflow     <= 1'b0;
      step         <= '0;
      first        <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        remainder    <= {1'b0, head[15:1]};
        head_high    <= |head[23:16];
        divisor_held <= divisor;
        shifter      <= {head[0], tail};
        step         <= bits;
        first        <= 1'b1;
        busy         <= 1'b1;
      end else if (busy) begin
        if (first)
          overflow <= head_high || !borrow;
        remainder <= borrow ? trial[15:0] : difference;
        shifter   <= {shifter[41:0], !borrow};
        step      <= step - 6'd1;
        first     <= 1'b0;
        if (step == 6'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule

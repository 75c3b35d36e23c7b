// ============================================================================
//  guasm_divider.sv
//  Sequential restoring divider, one quotient bit a cycle
// ============================================================================

module guasm_divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [41:0] dividend,
  input  logic [28:0] divisor,
  output logic        done,
  output logic [41:0] quotient
);

  logic        busy;
  logic [28:0] remainder;
  logic [5:0]  step;
  logic [29:0] trial;
  logic        borrow;
  logic        unused_difference_msb;
  logic [28:0] difference;

  // The divisor is not registered here. The caller must hold it steady
  // from start until done.
  assign trial      = {remainder, quotient[41]};
  assign {borrow, unused_difference_msb, difference} =
           {1'b0, trial} - {2'b00, divisor};

  // The dividend shifts out of the top of the quotient register as the
  // quotient bits shift in at the bottom. A zero divisor gives all ones.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      quotient  <= '0;
      step      <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        remainder <= '0;
        quotient  <= dividend;
        step      <= 6'd41;
        busy      <= 1'b1;
      end else if (busy) begin
        if (!borrow) begin
          remainder <= difference;
          quotient  <= {quotient[40:0], 1'b1};
        end else begin
          remainder <= trial[28:0];
          quotient  <= {quotient[40:0], 1'b0};
        end
        step <= step - 6'd1;
        if (step == 6'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule

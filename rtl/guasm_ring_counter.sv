// ============================================================================
//  guasm_ring_counter.sv
//  Ring-clocked binary counter with Gray copy
// ============================================================================

module guasm_ring_counter (
  input  logic        ring_clk,
  input  logic        clear,
  output logic [15:0] gray
);

  logic [15:0] binary;
  logic [2:0]  carry;

  // The counter is split into nibbles. carry[k] is registered one count
  // early and is high exactly while binary[4k+3:0] is all ones, so every
  // nibble steps on the same edge as a full-width increment would.
  // The Gray copy is taken from the registered binary value and lags it by
  // one count, so it moves one bit per edge without a carry path in front.
  always_ff @(posedge ring_clk or posedge clear) begin
    if (clear) begin
      binary <= 16'h0000;
      carry  <= 3'b000;
      gray   <= 16'h8000;
    end else begin
      binary[3:0] <= binary[3:0] + 4'd1;
      if (carry[0]) binary[7:4]   <= binary[7:4]   + 4'd1;
      if (carry[1]) binary[11:8]  <= binary[11:8]  + 4'd1;
      if (carry[2]) binary[15:12] <= binary[15:12] + 4'd1;

      carry[0] <= binary[3:0]  == 4'hE;
      carry[1] <= binary[7:0]  == 8'hFE;
      carry[2] <= binary[11:0] == 12'hFFE;

      gray <= binary ^ (binary >> 1);
    end
  end

endmodule

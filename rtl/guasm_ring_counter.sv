// ============================================================================
//  guasm_ring_counter.sv
//  Ring-clocked binary counter with a Gray copy
// ============================================================================

module guasm_ring_counter (
  input  logic        ring_clk,
  input  logic        clear,
  output logic [15:0] gray
);

  logic [15:0] binary;
  logic        one;     // binary[1:0] is 01
  logic        ten;     // binary[1:0] is 10
  logic [3:0]  pair;    // pair[k]: binary[4k+1:4k] is 11 (see below)
  logic [3:0]  three;   // three[k]: binary[4k+2:4k] is 111
  logic        low_e;   // binary[3:0] is E
  logic [2:1]  full;    // full[k]: nibble k is F, three counts late
  logic [2:0]  carry;   // carry[k]: binary[4k+3:0] is all ones

  // Every flop's input is at most a two-input gate and an XOR of other
  // flops, or a three-input gate, so each path fits the slow library's
  // ring_clk period.
  //
  // Nibble 0 steps on every edge. one, ten, pair[0], three[0] and low_e are
  // registered one count early from it, so they are high exactly while the
  // pattern holds. pair[0], three[0] and low_e follow from one and ten, so
  // that each is one gate or none from a flop. A higher nibble steps only on
  // its carry, at least 16 edges apart, so its pair flag, registered one
  // count late, its three flag, taken from the pair flag and registered two
  // counts late, and its full flag, taken from the three flag and
  // registered three counts late, have settled long before the next carry
  // (its first use is at the 14th edge after a step, when low_e rises). carry[k] is registered one count early from low_e, and is high
  // exactly while binary[4k+3:0] is all ones, so every nibble steps on the
  // same edge as a full-width increment would.
  always_ff @(posedge ring_clk or posedge clear) begin
    if (clear) begin
      binary    <= 16'h0000;
      one       <= 1'b0;
      ten       <= 1'b0;
      pair      <= 4'b0000;
      three     <= 4'b0000;
      low_e     <= 1'b0;
      full      <= 2'b00;
      carry     <= 3'b000;
    end else begin
      binary[3:0]   <= step(binary[3:0],   1'b1,     pair[0], three[0]);
      binary[7:4]   <= step(binary[7:4],   carry[0], pair[1], three[1]);
      binary[11:8]  <= step(binary[11:8],  carry[1], pair[2], three[2]);
      binary[15:12] <= step(binary[15:12], carry[2], pair[3], three[3]);

      one      <= binary[1:0] == 2'b00;
      ten      <= binary[1:0] == 2'b01;
      pair[0]  <= ten;
      three[0] <= ten & binary[2];
      // Each upper flag is one two-input gate, from a flop of the count and
      // the flag below it, because a three-input compare of the nibble's
      // loaded flops left the slow library 26 ps.
      for (int k = 1; k < 4; k++) begin
        pair[k]  <= binary[4*k + 1] & binary[4*k];
        three[k] <= pair[k] & binary[4*k + 2];
      end

      low_e   <= one & binary[3] & binary[2];
      full[1] <= three[1] & binary[7];
      full[2] <= three[2] & binary[11];

      carry[0] <= low_e;
      carry[1] <= low_e & full[1];
      carry[2] <= low_e & full[1] & full[2];
    end
  end

  // Gray copy G(binary - 1), launched to the clk domain
  //
  // No reset. The copy is reloaded from the count on every ring edge, and
  // every window's base is sampled after the settle, so its power-up state
  // never reaches a reading. A reset flop's fall is about 0.09 ns slower
  // than its rise at the slow library, which would add to the bus skew.
  //
  // G(binary - 1)[0] equals binary[1]. Formed as binary[1]'s own next value
  // the two flops would merge, and the counter's load on bit 0 would make it
  // late at the crossing, so it is formed from pair[0] (binary[1:0] is 11).
  always_ff @(posedge ring_clk) begin
    gray[0]    <= (binary[1] | binary[0]) & ~pair[0];
    gray[15:1] <= binary[15:1] ^ (binary[15:1] >> 1);
  end

  // One nibble's increment when enable is high. low_two and low_three say
  // that the nibble's low two and three bits are all ones.
  function automatic logic [3:0] step(input logic [3:0] nibble, input logic enable,
                                      input logic low_two, input logic low_three);
    step[0] = nibble[0] ^ enable;
    step[1] = nibble[1] ^ (enable & nibble[0]);
    step[2] = nibble[2] ^ (enable & low_two);
    step[3] = nibble[3] ^ (enable & low_three);
  endfunction

endmodule

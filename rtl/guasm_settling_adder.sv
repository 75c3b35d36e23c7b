// ============================================================================
//  guasm_settling_adder.sv
//  Adder that settles one chunk a cycle
// ============================================================================

module guasm_settling_adder #(
  parameter int WIDTH = 16,
  parameter int CHUNK = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  input  logic             carry_in,
  output logic [WIDTH-1:0] sum
);

  // Each chunk is registered with its carry out, and the next chunk takes
  // that carry a cycle later. The sum is therefore right CHUNKS cycles after
  // the operands stop changing, and no path holds more than one chunk.
  localparam int CHUNKS = (WIDTH + CHUNK - 1) / CHUNK;

  logic [CHUNKS-1:0] carry;

  assign carry[0] = carry_in;

  for (genvar k = 0; k < CHUNKS; k++) begin : chunk
    localparam int LOW  = k * CHUNK;
    localparam int SIZE = (WIDTH - LOW < CHUNK) ? WIDTH - LOW : CHUNK;

    logic [SIZE-1:0] part;

    // The top chunk drops its carry, so the sum wraps at WIDTH bits.
    if (k < CHUNKS - 1) begin : carried
      logic carry_out;

      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
          {carry_out, part} <= '0;
        else
          {carry_out, part} <= {1'b0, a[LOW +: SIZE]} + {1'b0, b[LOW +: SIZE]}
                             + (SIZE + 1)'(carry[k]);
      end

      assign carry[k + 1] = carry_out;
    end else begin : top
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
          part <= '0;
        else
          part <= a[LOW +: SIZE] + b[LOW +: SIZE] + SIZE'(carry[k]);
      end
    end

    assign sum[LOW +: SIZE] = part;
  end

endmodule

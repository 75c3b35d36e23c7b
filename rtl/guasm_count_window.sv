// ============================================================================
//  guasm_count_window.sv
//  Gray synchroniser, decode and counting window
// ============================================================================

module guasm_count_window (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] ring_gray,
  input  logic        start,
  input  logic        continuous,
  input  logic        cancel,
  input  logic [12:0] length,
  output logic        done,
  output logic [15:0] count,
  output logic [12:0] count_length,
  output logic [12:0] window_length,
  output logic        moving,
  output logic        stalled
);

  logic [15:0] gray_meta;
  logic [15:0] gray_sync;
  logic [15:0] sample;
  logic [15:0] base;
  logic [12:0] remaining;
  logic        running;
  logic        still;
  logic        still_seen;

  function automatic logic [15:0] gray_to_binary(input logic [15:0] code);
    logic [15:0] value;
    value[15] = code[15];
    for (int i = 14; i >= 0; i--)
      value[i] = value[i + 1] ^ code[i];
    return value;
  endfunction

  // ---------------------------------------------------------------------------
  //  Synchroniser and decode
  // ---------------------------------------------------------------------------

  // The Gray word moves one bit per ring edge, so a sample caught during a
  // change still decodes to the old or the new count. still is registered
  // beside the sample it describes, from the incoming Gray word against the
  // sample before it in Gray code, so no copy of the old sample is kept.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      sample    <= '0;
      still     <= 1'b1;
    end else begin
      gray_meta <= ring_gray;
      gray_sync <= gray_meta;
      sample    <= gray_to_binary(gray_sync);
      still     <= gray_sync == (sample ^ (sample >> 1));
    end
  end

  // A running ring moves the sample by two or more counts every cycle (220
  // MHz or faster), so a sample that stands still for one cycle shows a
  // ring that stopped, if only briefly. Only a ring below about 100 MHz
  // could do that while running. stalled tells whether the sample stood
  // still anywhere from the window's base to its end, and moving, on the
  // cycle done is high, looks one cycle past the end.
  assign moving = !still;

  // ---------------------------------------------------------------------------
  //  Window
  // ---------------------------------------------------------------------------

  // A window of N cycles ends N edges after the edge that took its base.
  // In continuous mode the end sample is also the next base, so back-to-back
  // windows lose no ring edges. Lengths 0 and 1 both give one cycle. The
  // still-sample flag restarts with every base.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      base          <= '0;
      remaining     <= '0;
      running       <= 1'b0;
      still_seen    <= 1'b0;
      done          <= 1'b0;
      count         <= '0;
      count_length  <= '0;
      window_length <= '0;
      stalled       <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        base          <= sample;
        remaining     <= length;
        window_length <= length;
        running       <= 1'b1;
        still_seen    <= 1'b0;
      end else if (cancel) begin
        running <= 1'b0;
      end else if (running) begin
        if (remaining <= 13'd1) begin
          count        <= sample - base;
          count_length <= window_length;
          stalled      <= still_seen || still;
          done         <= 1'b1;
          if (continuous) begin
            base          <= sample;
            remaining     <= length;
            window_length <= length;
            still_seen    <= 1'b0;
          end else begin
            running <= 1'b0;
          end
        end else begin
          remaining  <= remaining - 13'd1;
          still_seen <= still_seen || still;
        end
      end
    end
  end

endmodule

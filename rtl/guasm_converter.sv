// ============================================================================
//  guasm_converter.sv
//  Segment slopes, offsets and count-to-millivolt conversion
// ============================================================================

module guasm_converter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic [15:0] cal_count_1,
  input  logic [15:0] cal_count_2,
  input  logic [15:0] cal_count_3,
  input  logic [12:0] cal_length,
  input  logic [12:0] read_length,
  input  logic        convert,
  input  logic [15:0] count,
  input  logic [12:0] count_length,
  output logic        ready,
  output logic [14:0] reading,
  output logic        reading_valid
);

  // Both segments are referred to the 1.80 V point. With D the count step
  // of a segment, C2 the 1.80 V count, Wc and Wr the window lengths and N
  // the read count:
  //   slope  = floor(1440 * 2^18 * Wc / (Wr * D))    2^-18 LSB per count
  //   offset = floor(5760 * C2 / D)                  1/4 LSB
  //   excess = floor(N * slope / 2^16) - offset      1/4 LSB
  // The two lines cross at the 1.80 V count, so the segment that comparing
  // N*Wc with C2*Wr would pick has the lower excess when the lower segment
  // is steeper and the higher excess otherwise. Choosing by that rule keeps
  // the error near the crossing down to the rounding of one line.
  localparam logic [29:0] MIDSCALE = 30'd57602;    // 1.80 V plus rounding
  localparam logic [1:0]  OFFSET_1 = 2'd0;
  localparam logic [1:0]  OFFSET_2 = 2'd1;
  localparam logic [1:0]  SLOPE_1  = 2'd2;
  localparam logic [1:0]  SLOPE_2  = 2'd3;

  typedef enum logic [2:0] {IDLE, LOAD, PRODUCT, DIVIDE, MULTIPLY, ROUND} state_t;

  state_t      state;
  logic [1:0]  job;
  logic [3:0]  step;
  logic        offsets_valid;
  logic        slopes_valid;
  logic [12:0] slope_length;
  logic [12:0] solve_length;
  logic [27:0] slope_1;
  logic [27:0] slope_2;
  logic [17:0] offset_1;
  logic [17:0] offset_2;
  logic [27:0] accumulator_1;
  logic [27:0] accumulator_2;
  logic [15:0] multiplier;
  logic        divide_start;
  logic        divide_done;
  logic [41:0] quotient;

  // ---------------------------------------------------------------------------
  //  Divider operands
  // ---------------------------------------------------------------------------

  logic [15:0] count_step;
  logic [15:0] numerator;
  logic [17:0] numerator_x5;
  logic [21:0] numerator_x45;
  logic [41:0] dividend;
  logic [28:0] divisor;

  assign count_step    = job[0] ? cal_count_3 - cal_count_2
                                : cal_count_2 - cal_count_1;
  assign numerator     = job[1] ? {3'b000, cal_length} : cal_count_2;
  assign numerator_x5  = {2'b00, numerator} + {numerator, 2'b00};
  assign numerator_x45 = {4'b0000, numerator_x5} + {1'b0, numerator_x5, 3'b000};

  // Slope jobs divide by Wr * D, which the first multiplier lane leaves in
  // {accumulator_1, multiplier} and holds while the divider runs.
  assign dividend = job[1] ? {numerator_x45[18:0], 23'd0}
                           : {13'd0, numerator_x45, 7'd0};
  assign divisor  = job[1] ? {accumulator_1[12:0], multiplier}
                           : {13'd0, count_step};

  guasm_divider divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (dividend),
    .divisor  (divisor),
    .done     (divide_done),
    .quotient (quotient)
  );

  // ---------------------------------------------------------------------------
  //  Multiplier lanes
  // ---------------------------------------------------------------------------

  logic [27:0] lane_operand;
  logic [28:0] lane_sum_1;
  logic [27:0] lane_sum_2;
  logic        unused_lane_bit;

  // Lane 1 keeps its low bits in the multiplier register, so its product
  // is exact. Lane 2 drops them. Both truncate to floor(N * slope / 2^16).
  assign lane_operand = (state == PRODUCT) ? {15'd0, solve_length} : slope_1;
  assign lane_sum_1   = {1'b0, accumulator_1}
                      + (multiplier[0] ? {1'b0, lane_operand} : 29'd0);
  assign {lane_sum_2, unused_lane_bit} = {1'b0, accumulator_2}
                      + (multiplier[0] ? {1'b0, slope_2} : 29'd0);

  // ---------------------------------------------------------------------------
  //  Segment choice, rounding and limits
  // ---------------------------------------------------------------------------

  logic [29:0] excess_1;
  logic [29:0] excess_2;
  logic        lower_steeper;
  logic        first_smaller;
  logic [27:0] level;
  logic [1:0]  unused_fraction;
  logic [14:0] limited;

  assign excess_1 = {2'b00, accumulator_1} - {12'd0, offset_1};
  assign excess_2 = {2'b00, accumulator_2} - {12'd0, offset_2};
  assign lower_steeper = slope_1 >= slope_2;
  assign first_smaller = $signed(excess_1) < $signed(excess_2);
  assign {level, unused_fraction} =
           ((lower_steeper == first_smaller) ? excess_1 : excess_2) + MIDSCALE;

  always_comb begin
    if (level[27])
      limited = 15'd0;
    else if (|level[26:15])
      limited = 15'h7FFF;
    else
      limited = level[14:0];
  end

  // ---------------------------------------------------------------------------
  //  Control
  // ---------------------------------------------------------------------------

  logic accept;
  logic stale;

  assign accept = convert && offsets_valid && slopes_valid
                && slope_length == count_length;
  assign stale  = !slopes_valid || slope_length != read_length;
  assign ready  = offsets_valid && !stale && state == IDLE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      job           <= OFFSET_1;
      step          <= '0;
      offsets_valid <= 1'b0;
      slopes_valid  <= 1'b0;
      slope_length  <= '0;
      solve_length  <= '0;
      slope_1       <= '0;
      slope_2       <= '0;
      offset_1      <= '0;
      offset_2      <= '0;
      accumulator_1 <= '0;
      accumulator_2 <= '0;
      multiplier    <= '0;
      divide_start  <= 1'b0;
      reading       <= '0;
      reading_valid <= 1'b0;
    end else begin
      divide_start  <= 1'b0;
      reading_valid <= 1'b0;

      if (!active) begin
        state         <= IDLE;
        offsets_valid <= 1'b0;
        slopes_valid  <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            if (accept) begin
              multiplier    <= count;
              accumulator_1 <= '0;
              accumulator_2 <= '0;
              step          <= 4'd15;
              state         <= MULTIPLY;
            end else if (!offsets_valid || stale) begin
              job          <= offsets_valid ? SLOPE_1 : OFFSET_1;
              solve_length <= read_length;
              slopes_valid <= 1'b0;
              state        <= LOAD;
            end
          end

          LOAD: begin
            if (job[1]) begin
              multiplier    <= count_step;
              accumulator_1 <= '0;
              step          <= 4'd15;
              state         <= PRODUCT;
            end else begin
              divide_start <= 1'b1;
              state        <= DIVIDE;
            end
          end

          PRODUCT: begin
            accumulator_1 <= lane_sum_1[28:1];
            multiplier    <= {lane_sum_1[0], multiplier[15:1]};
            step          <= step - 4'd1;
            if (step == 4'd0) begin
              divide_start <= 1'b1;
              state        <= DIVIDE;
            end
          end

          DIVIDE: begin
            if (divide_done) begin
              case (job)
                OFFSET_1: offset_1 <= (|quotient[41:18]) ? '1 : quotient[17:0];
                OFFSET_2: offset_2 <= (|quotient[41:18]) ? '1 : quotient[17:0];
                SLOPE_1:  slope_1  <= (|quotient[41:28]) ? '1 : quotient[27:0];
                SLOPE_2:  slope_2  <= (|quotient[41:28]) ? '1 : quotient[27:0];
              endcase
              if (job == SLOPE_2) begin
                offsets_valid <= 1'b1;
                slopes_valid  <= 1'b1;
                slope_length  <= solve_length;
                state         <= IDLE;
              end else begin
                job   <= job + 2'd1;
                state <= LOAD;
              end
            end
          end

          MULTIPLY: begin
            accumulator_1 <= lane_sum_1[28:1];
            accumulator_2 <= lane_sum_2;
            multiplier    <= {lane_sum_1[0], multiplier[15:1]};
            step          <= step - 4'd1;
            if (step == 4'd0)
              state <= ROUND;
          end

          ROUND: begin
            reading       <= limited;
            reading_valid <= 1'b1;
            state         <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule

// ============================================================================
//  guasm_converter.sv
//  Segment slopes, offsets and count-to-millivolt conversion
// ============================================================================

module guasm_converter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic        upper_known,
  input  logic [15:0] cal_count_1,
  input  logic [15:0] cal_count_2,
  input  logic [15:0] cal_count_3,
  input  logic [12:0] cal_length,
  input  logic [12:0] read_length,
  input  logic        convert,
  input  logic [15:0] count,
  input  logic [12:0] count_length,
  output logic        ready,
  output logic        cal_bad,
  output logic [14:0] reading,
  output logic        reading_valid
);

  // Both segments are referred to the 1.80 V point. With D the count step
  // of a segment, C2 the 1.80 V count, Wc and Wr the window lengths and N
  // the read count:
  //   ratio  = floor(1440 * 2^18 * Wc / Wr)
  //   slope  = floor(ratio / D)                      2^-18 LSB per count
  //   offset = floor(5760 * C2 / D)                  1/4 LSB
  //   excess = floor(N * slope / 2^16) - offset      1/4 LSB
  // Dividing by Wr and then by D gives exactly floor(1440 * 2^18 * Wc /
  // (Wr * D)), and keeps every divisor within 16 bits. The two lines cross
  // at the 1.80 V count, so the segment that comparing N*Wc with C2*Wr would
  // pick has the lower excess when the lower segment is steeper and the
  // higher excess otherwise. Choosing by that rule keeps the error near the
  // crossing down to the rounding of one line.
  localparam logic [29:0] MIDSCALE   = 30'd57602;    // 1.80 V plus rounding
  localparam logic [17:0] OFFSET_MAX = '1;

  localparam logic [2:0] OFFSET_1 = 3'd0;
  localparam logic [2:0] OFFSET_2 = 3'd1;
  localparam logic [2:0] RATIO    = 3'd2;
  localparam logic [2:0] SLOPE_1  = 3'd3;
  localparam logic [2:0] SLOPE_2  = 3'd4;

  // Cycles a job waits before the divider's load, and a reading waits
  // between MERGE and ROUND
  localparam logic [5:0] PREPARE_CYCLES = 6'd2;
  localparam logic [5:0] SETTLE_CYCLES  = 6'd5;

  typedef enum logic [2:0] {
    IDLE,
    PREPARE,
    DIVIDE,
    STORE,
    MULTIPLY,
    MERGE,
    SETTLE,
    ROUND
  } state_t;

  // Synthesis keeps the binary code, three flops where one-hot takes eight
  (* fsm_encoding = "none" *)
  state_t      state;
  logic [2:0]  job;
  logic [5:0]  step;
  logic [4:0]  solved;
  logic        length_stale;
  logic [12:0] ratio_length;
  logic [27:0] slope_1;
  logic [27:0] slope_2;
  logic [17:0] offset_1;
  logic [17:0] offset_2;

  // ---------------------------------------------------------------------------
  //  Lane registers
  // ---------------------------------------------------------------------------

  // Jobs and readings never overlap, because a reading waits for every job
  // to be solved. Between readings the first lane holds the divider's shift
  // register and the second the ratio, which only the slope jobs read. The
  // remainder and the divisor, which the trial subtraction reads every
  // cycle, have registers of their own, so the one-cycle loop neither waits
  // on the divisor's adders nor drives the lanes' adder rows.
  logic [29:0] sum_1;
  logic [29:0] sum_2;
  logic [29:0] carry_1;
  logic [29:0] carry_2;
  logic [15:0] remainder;
  logic [15:0] divisor_held;

  logic [15:0] unused_lane_1;
  logic        divide_overflow;
  logic [42:0] shifter;
  logic        ratio_overflow;
  logic [41:0] ratio;
  logic [16:0] unused_lane_2;

  assign {unused_lane_1, divide_overflow, shifter} = {carry_1, sum_1};
  assign {unused_lane_2, ratio_overflow, ratio}    = {carry_2, sum_2};

  // ---------------------------------------------------------------------------
  //  Divider operands
  // ---------------------------------------------------------------------------

  // Wc is stored while the converter is inactive and C2 as it becomes
  // active, and the ratio, always the first job, takes no count. C3 is
  // stored as the upper jobs are released, and an upper job's dividend and
  // divisor are loaded three cycles later, so the adders on the counts and
  // lengths are timed as multicycle paths.
  logic [15:0] count_step_1;
  logic [15:0] count_step_2;
  logic [18:0] length_x45;
  logic [22:0] count_x45;

  guasm_divider_operands divider_operands (
    .cal_count_1  (cal_count_1),
    .cal_count_2  (cal_count_2),
    .cal_count_3  (cal_count_3),
    .cal_length   (cal_length),
    .count_step_1 (count_step_1),
    .count_step_2 (count_step_2),
    .length_x45   (length_x45),
    .count_x45    (count_x45)
  );

  // Only the quotient bits that are kept are computed. The dividend above
  // them (the head) is the first remainder, and the quotient has overflowed
  // exactly when the head is not below the divisor, so a zero divisor always
  // overflows. Every head here fits 16 bits.
  logic [15:0] head;
  logic [41:0] tail;
  logic [15:0] divisor;
  logic [5:0]  quotient_bits;

  always_comb begin
    case (job)
      RATIO: begin
        head          = '0;
        tail          = {length_x45, 23'd0};
        divisor       = {3'b000, ratio_length};
        quotient_bits = 6'd42;
      end
      SLOPE_1, SLOPE_2: begin
        head          = {2'b00, ratio[41:28]};
        tail          = {ratio[27:0], 14'd0};
        divisor       = (job == SLOPE_2) ? count_step_2 : count_step_1;
        quotient_bits = 6'd28;
      end
      default: begin
        head          = {4'd0, count_x45[22:11]};
        tail          = {count_x45[10:0], 31'd0};
        divisor       = (job == OFFSET_2) ? count_step_2 : count_step_1;
        quotient_bits = 6'd18;
      end
    endcase
  end

  // ---------------------------------------------------------------------------
  //  Divider
  // ---------------------------------------------------------------------------

  // Restoring division, one quotient bit a cycle. The shift register holds
  // the head's low bit above the rest of the dividend, so the first trial
  // tries the head itself and gives the overflow test. Every later trial
  // tries the remainder shifted up by one dividend bit and keeps the
  // difference if it fits. The dividend shifts out of the top as the
  // quotient shifts in at the bottom.
  logic        fits;
  logic [15:0] next_remainder;
  logic        first_trial;
  logic [41:0] quotient;

  guasm_divider_step divider_step (
    .remainder      (remainder),
    .next_bit       (shifter[42]),
    .divisor        (divisor_held),
    .fits           (fits),
    .next_remainder (next_remainder)
  );

  assign first_trial = step == quotient_bits;
  assign quotient    = shifter[41:0];

  // ---------------------------------------------------------------------------
  //  Multiplier lanes
  // ---------------------------------------------------------------------------

  // Each lane holds floor(N * slope / 2^j) as a sum and a carry word and
  // takes two bits of N a cycle. A step adds the slope in a row of full
  // adders and halves the result. The sum word's low bit is the only one
  // shifted out, so the floor stays exact without a carry chain. The words
  // are 30 bits wide because they also hold the merged level. N holds still
  // until the next read window ends, at least 17 cycles after convert, so
  // its bits are taken in place, a pair a step, into a register that feeds
  // the adder rows: pair 0 as the reading is accepted, and during step s
  // the pair 8 - s (modulo 8) that step s - 1 takes.
  logic [1:0]  multiplier;
  logic [2:0]  next_pair;
  logic [27:0] half_sum_1;
  logic [27:0] half_sum_2;
  logic [27:0] half_carry_1;
  logic [27:0] half_carry_2;
  logic [27:0] next_sum_1;
  logic [27:0] next_sum_2;
  logic [27:0] next_carry_1;
  logic [27:0] next_carry_2;

  function automatic logic [55:0] halve(input logic [27:0] sum,
                                        input logic [27:0] carry,
                                        input logic [27:0] addend);
    logic [27:0] half_bits;
    logic [27:0] carries;
    half_bits = (sum ^ carry ^ addend) >> 1;
    carries   = (sum & carry) | (sum & addend) | (carry & addend);
    return {half_bits, carries};
  endfunction

  assign next_pair = 3'd0 - step[2:0];

  assign {half_sum_1, half_carry_1} = halve(sum_1[27:0], carry_1[27:0], multiplier[0] ? slope_1 : '0);
  assign {half_sum_2, half_carry_2} = halve(sum_2[27:0], carry_2[27:0], multiplier[0] ? slope_2 : '0);
  assign {next_sum_1, next_carry_1} = halve(half_sum_1, half_carry_1, multiplier[1] ? slope_1 : '0);
  assign {next_sum_2, next_carry_2} = halve(half_sum_2, half_carry_2, multiplier[1] ? slope_2 : '0);

  // ---------------------------------------------------------------------------
  //  Segment choice, rounding and limits
  // ---------------------------------------------------------------------------

  // level = excess + MIDSCALE = sum + carry + ~offset + MIDSCALE + 1, modulo
  // 2^30. MERGE reduces the four terms to two words in two rows of full
  // adders, and the level choice adds, compares and limits them as
  // multicycle paths.
  function automatic logic [59:0] compress(input logic [29:0] x,
                                           input logic [29:0] y,
                                           input logic [29:0] z);
    logic [28:0] carries;
    carries = (x[28:0] & y[28:0]) | (x[28:0] & z[28:0]) | (y[28:0] & z[28:0]);
    return {x ^ y ^ z, carries, 1'b0};
  endfunction

  logic [29:0] partial_sum_1;
  logic [29:0] partial_sum_2;
  logic [29:0] partial_carry_1;
  logic [29:0] partial_carry_2;
  logic [29:0] merged_sum_1;
  logic [29:0] merged_sum_2;
  logic [29:0] merged_carry_1;
  logic [29:0] merged_carry_2;

  assign {partial_sum_1, partial_carry_1} = compress(sum_1, carry_1, ~{12'd0, offset_1});
  assign {partial_sum_2, partial_carry_2} = compress(sum_2, carry_2, ~{12'd0, offset_2});
  assign {merged_sum_1, merged_carry_1}   = compress(partial_sum_1, partial_carry_1, MIDSCALE + 30'd1);
  assign {merged_sum_2, merged_carry_2}   = compress(partial_sum_2, partial_carry_2, MIDSCALE + 30'd1);

  logic [14:0] limited;

  guasm_level_choice level_choice (
    .sum_1   (sum_1),
    .carry_1 (carry_1),
    .sum_2   (sum_2),
    .carry_2 (carry_2),
    .slope_1 (slope_1),
    .slope_2 (slope_2),
    .limited (limited)
  );

  // ---------------------------------------------------------------------------
  //  Calibration check
  // ---------------------------------------------------------------------------

  // A segment fails on a zero lower count, an upper count that does not
  // rise above it, or a step below a 25th of its lower count. The last is
  // exactly an offset above 26 * 5760 on the lower segment and 25 * 5760 on
  // the upper one, and an overflowed offset fails too. The offsets are
  // valid while ready is high.
  localparam logic [17:0] OFFSET_1_LIMIT = 18'd149760;
  localparam logic [17:0] OFFSET_2_LIMIT = 18'd144000;

  assign cal_bad = cal_count_1 == '0 || cal_count_2 == '0
                || cal_count_2 <= cal_count_1 || cal_count_3 <= cal_count_2
                || offset_1 > OFFSET_1_LIMIT || offset_2 > OFFSET_2_LIMIT;

  // ---------------------------------------------------------------------------
  //  Control
  // ---------------------------------------------------------------------------

  // The ratio and the lower segment's jobs need only the lengths, C1 and
  // C2, so they run while the 1.98 V window is counted. The upper ones wait
  // for upper_known (C3).
  // Both slopes come from the one ratio, so they share its read length. A
  // new read length clears the ratio and both slopes before any job starts.
  // The length test is registered to keep the read_window port off the
  // control path, so a change is acted on one cycle later.
  logic       accept;
  logic [4:0] pending;
  logic [2:0] next_job;

  assign accept  = convert && &solved && ratio_length == count_length;
  assign ready   = &solved && !length_stale && state == IDLE;
  assign pending = ~solved & {upper_known && solved[RATIO], solved[RATIO], 1'b1,
                              upper_known, 1'b1};

  always_comb begin
    if (pending[RATIO])
      next_job = RATIO;
    else if (pending[OFFSET_1])
      next_job = OFFSET_1;
    else if (pending[SLOPE_1])
      next_job = SLOPE_1;
    else if (pending[OFFSET_2])
      next_job = OFFSET_2;
    else
      next_job = SLOPE_2;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      job           <= RATIO;
      step          <= '0;
      solved        <= '0;
      length_stale  <= 1'b0;
      ratio_length  <= '0;
      remainder     <= '0;
      divisor_held  <= '0;
      multiplier    <= '0;
      slope_1       <= '0;
      slope_2       <= '0;
      offset_1      <= '0;
      offset_2      <= '0;
      sum_1         <= '0;
      sum_2         <= '0;
      carry_1       <= '0;
      carry_2       <= '0;
      reading       <= '0;
      reading_valid <= 1'b0;
    end else begin
      reading_valid <= 1'b0;
      length_stale  <= solved[RATIO] && ratio_length != read_length;

      if (!active) begin
        state  <= IDLE;
        solved <= '0;
      end else begin
        case (state)
          IDLE: begin
            if (accept) begin
              sum_1      <= '0;
              sum_2      <= '0;
              carry_1    <= '0;
              carry_2    <= '0;
              multiplier <= count[1:0];
              step       <= 6'd7;
              state      <= MULTIPLY;
            end else if (length_stale) begin
              solved[RATIO]   <= 1'b0;
              solved[SLOPE_1] <= 1'b0;
              solved[SLOPE_2] <= 1'b0;
            end else if (|pending) begin
              job   <= next_job;
              step  <= PREPARE_CYCLES - 6'd1;
              state <= PREPARE;
              if (next_job == RATIO)
                ratio_length <= read_length;
            end
          end

          PREPARE: begin
            step <= step - 6'd1;
            if (step == '0) begin
              remainder        <= {1'b0, head[15:1]};
              divisor_held     <= divisor;
              {carry_1, sum_1} <= {16'd0, 1'b0, head[0], tail};
              step             <= quotient_bits;
              state            <= DIVIDE;
            end
          end

          DIVIDE: begin
            remainder        <= next_remainder;
            {carry_1, sum_1} <= {16'd0, first_trial ? fits : divide_overflow,
                                 shifter[41:0], fits};
            step <= step - 6'd1;
            if (step == '0)
              state <= STORE;
          end

          STORE: begin
            case (job)
              OFFSET_1: offset_1 <= divide_overflow ? OFFSET_MAX : quotient[17:0];
              OFFSET_2: offset_2 <= divide_overflow ? OFFSET_MAX : quotient[17:0];
              RATIO:    {carry_2, sum_2} <= {17'd0, divide_overflow, quotient};
              SLOPE_1:  slope_1 <= (divide_overflow || ratio_overflow) ? '1 : quotient[27:0];
              default:  slope_2 <= (divide_overflow || ratio_overflow) ? '1 : quotient[27:0];
            endcase
            solved[job] <= 1'b1;
            state       <= IDLE;
          end

          MULTIPLY: begin
            sum_1      <= {2'b00, next_sum_1};
            sum_2      <= {2'b00, next_sum_2};
            carry_1    <= {2'b00, next_carry_1};
            carry_2    <= {2'b00, next_carry_2};
            multiplier <= count[{next_pair, 1'b0} +: 2];
            step       <= step - 6'd1;
            if (step == '0)
              state <= MERGE;
          end

          MERGE: begin
            sum_1   <= merged_sum_1;
            sum_2   <= merged_sum_2;
            carry_1 <= merged_carry_1;
            carry_2 <= merged_carry_2;
            step    <= SETTLE_CYCLES - 6'd1;
            state   <= SETTLE;
          end

          SETTLE: begin
            step <= step - 6'd1;
            if (step == '0)
              state <= ROUND;
          end

          ROUND: begin
            reading       <= limited;
            reading_valid <= 1'b1;
            state         <= IDLE;
          end
        endcase
      end
    end
  end

endmodule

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

  localparam logic [1:0] SIZE_OFFSET = 2'd0;
  localparam logic [1:0] SIZE_SLOPE  = 2'd1;
  localparam logic [1:0] SIZE_RATIO  = 2'd2;

  // Cycles from a job's choice to the divider's start, and from the merge
  // of the lanes to a settled level comparison
  localparam logic [2:0] PREPARE_CYCLES = 3'd2;
  localparam logic [2:0] SETTLE_CYCLES  = 3'd5;

  typedef enum logic [2:0] {
    IDLE,
    PREPARE,
    DIVIDE,
    MULTIPLY,
    MERGE,
    SETTLE,
    ROUND
  } state_t;

  state_t      state;
  logic [2:0]  job;
  logic [2:0]  step;
  logic [4:0]  solved;
  logic        length_stale;
  logic [12:0] solve_length;
  logic [12:0] ratio_length;
  logic [41:0] ratio;
  logic        ratio_overflow;
  logic [27:0] slope_1;
  logic [27:0] slope_2;
  logic [17:0] offset_1;
  logic [17:0] offset_2;
  logic [15:0] multiplier;
  logic        divide_start;
  logic        divide_done;
  logic        divide_overflow;
  logic [41:0] quotient;

  // ---------------------------------------------------------------------------
  //  Divider operands
  // ---------------------------------------------------------------------------

  // The operands come from settling adders on counts and lengths that hold
  // still. Wc and C2 are stored while the converter is inactive, and the
  // ratio is always its first job, so 45 * Wc and 45 * C2 have settled long
  // before a job takes them. C3 is stored as the upper jobs are released,
  // so every job waits PREPARE_CYCLES for the count steps to settle. 5 * C2
  // keeps 18 bits, which is exact while C2 is below 52429 (a 1.80 V ring
  // under 640 MHz in the longest window).
  logic [15:0] count_step_1;
  logic [15:0] count_step_2;
  logic [15:0] length_x5;
  logic [18:0] length_x45;
  logic [17:0] count_x5;
  logic [21:0] count_x45;

  guasm_settling_adder #(.WIDTH(16)) step_1_adder (
    .clk (clk), .rst_n (rst_n), .a (cal_count_2), .b (~cal_count_1), .carry_in (1'b1),
    .sum (count_step_1)
  );

  guasm_settling_adder #(.WIDTH(16)) step_2_adder (
    .clk (clk), .rst_n (rst_n), .a (cal_count_3), .b (~cal_count_2), .carry_in (1'b1),
    .sum (count_step_2)
  );

  guasm_settling_adder #(.WIDTH(16)) length_x5_adder (
    .clk (clk), .rst_n (rst_n), .a ({3'b000, cal_length}), .b ({1'b0, cal_length, 2'b00}),
    .carry_in (1'b0), .sum (length_x5)
  );

  guasm_settling_adder #(.WIDTH(19)) length_x45_adder (
    .clk (clk), .rst_n (rst_n), .a ({3'b000, length_x5}), .b ({length_x5, 3'b000}),
    .carry_in (1'b0), .sum (length_x45)
  );

  guasm_settling_adder #(.WIDTH(18)) count_x5_adder (
    .clk (clk), .rst_n (rst_n), .a ({2'b00, cal_count_2}), .b ({cal_count_2, 2'b00}),
    .carry_in (1'b0), .sum (count_x5)
  );

  guasm_settling_adder #(.WIDTH(22)) count_x45_adder (
    .clk (clk), .rst_n (rst_n), .a ({4'b0000, count_x5}), .b ({1'b0, count_x5, 3'b000}),
    .carry_in (1'b0), .sum (count_x45)
  );

  logic [41:0] dividend;
  logic [15:0] divisor;
  logic [1:0]  divide_size;

  always_comb begin
    case (job)
      RATIO: begin
        dividend    = {length_x45, 23'd0};
        divisor     = {3'b000, solve_length};
        divide_size = SIZE_RATIO;
      end
      SLOPE_1, SLOPE_2: begin
        dividend    = ratio;
        divisor     = (job == SLOPE_2) ? count_step_2 : count_step_1;
        divide_size = SIZE_SLOPE;
      end
      default: begin
        dividend    = {13'd0, count_x45, 7'd0};
        divisor     = (job == OFFSET_2) ? count_step_2 : count_step_1;
        divide_size = SIZE_OFFSET;
      end
    endcase
  end

  guasm_divider divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .size     (divide_size),
    .dividend (dividend),
    .divisor  (divisor),
    .done     (divide_done),
    .overflow (divide_overflow),
    .quotient (quotient)
  );

  // ---------------------------------------------------------------------------
  //  Multiplier lanes
  // ---------------------------------------------------------------------------

  // Each lane holds floor(N * slope / 2^j) as a sum and a carry word and
  // takes two multiplier bits a cycle. A step adds the slope in a row of
  // full adders and halves the result. The sum word's low bit is the only
  // one shifted out, so the floor stays exact without a carry chain. The
  // words are 30 bits wide because they also hold the merged level.
  logic [29:0] sum_1;
  logic [29:0] sum_2;
  logic [29:0] carry_1;
  logic [29:0] carry_2;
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

  assign {half_sum_1, half_carry_1} = halve(sum_1[27:0], carry_1[27:0], multiplier[0] ? slope_1 : '0);
  assign {half_sum_2, half_carry_2} = halve(sum_2[27:0], carry_2[27:0], multiplier[0] ? slope_2 : '0);
  assign {next_sum_1, next_carry_1} = halve(half_sum_1, half_carry_1, multiplier[1] ? slope_1 : '0);
  assign {next_sum_2, next_carry_2} = halve(half_sum_2, half_carry_2, multiplier[1] ? slope_2 : '0);

  // ---------------------------------------------------------------------------
  //  Segment choice, rounding and limits
  // ---------------------------------------------------------------------------

  // level = excess + MIDSCALE = sum + carry + ~offset + MIDSCALE + 1, modulo
  // 2^30. MERGE reduces the four terms to two words in two rows of full
  // adders, and settling adders then form both levels, compare them and
  // compare the slopes. Comparing levels orders the excesses exactly, since
  // neither overflows. The levels settle four cycles after MERGE and their
  // difference one cycle later, because each chunk of the difference follows
  // the same chunk of the levels.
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

  logic [29:0] level_1;
  logic [29:0] level_2;
  logic [30:0] level_difference;
  logic [28:0] slope_difference;
  logic        first_smaller;
  logic        lower_steeper;
  logic [29:0] level;
  logic [14:0] limited;
  logic [1:0]  unused_fraction;
  logic [29:0] unused_level_difference;
  logic [27:0] unused_slope_difference;

  guasm_settling_adder #(.WIDTH(30)) level_1_adder (
    .clk (clk), .rst_n (rst_n), .a (sum_1), .b (carry_1), .carry_in (1'b0), .sum (level_1)
  );

  guasm_settling_adder #(.WIDTH(30)) level_2_adder (
    .clk (clk), .rst_n (rst_n), .a (sum_2), .b (carry_2), .carry_in (1'b0), .sum (level_2)
  );

  guasm_settling_adder #(.WIDTH(31)) level_comparator (
    .clk (clk), .rst_n (rst_n), .a ({level_1[29], level_1}), .b (~{level_2[29], level_2}),
    .carry_in (1'b1), .sum (level_difference)
  );

  guasm_settling_adder #(.WIDTH(29)) slope_comparator (
    .clk (clk), .rst_n (rst_n), .a ({1'b0, slope_1}), .b (~{1'b0, slope_2}), .carry_in (1'b1),
    .sum (slope_difference)
  );

  assign first_smaller = level_difference[30];
  assign lower_steeper = !slope_difference[28];
  assign level         = (lower_steeper == first_smaller) ? level_1 : level_2;

  assign unused_fraction         = level[1:0];
  assign unused_level_difference = level_difference[29:0];
  assign unused_slope_difference = slope_difference[27:0];

  always_comb begin
    if (level[29])
      limited = 15'd0;
    else if (|level[28:17])
      limited = 15'h7FFF;
    else
      limited = level[16:2];
  end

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
      state          <= IDLE;
      job            <= RATIO;
      step           <= '0;
      solved         <= '0;
      length_stale   <= 1'b0;
      solve_length   <= '0;
      ratio_length   <= '0;
      ratio          <= '0;
      ratio_overflow <= 1'b0;
      slope_1        <= '0;
      slope_2        <= '0;
      offset_1       <= '0;
      offset_2       <= '0;
      divide_start   <= 1'b0;
      multiplier     <= '0;
      sum_1          <= '0;
      sum_2          <= '0;
      carry_1        <= '0;
      carry_2        <= '0;
      reading        <= '0;
      reading_valid  <= 1'b0;
    end else begin
      divide_start  <= 1'b0;
      reading_valid <= 1'b0;
      length_stale  <= solved[RATIO] && ratio_length != read_length;

      if (!active) begin
        state  <= IDLE;
        solved <= '0;
      end else begin
        case (state)
          IDLE: begin
            if (accept) begin
              multiplier <= count;
              sum_1      <= '0;
              sum_2      <= '0;
              carry_1    <= '0;
              carry_2    <= '0;
              step       <= 3'd7;
              state      <= MULTIPLY;
            end else if (length_stale) begin
              solved[RATIO]   <= 1'b0;
              solved[SLOPE_1] <= 1'b0;
              solved[SLOPE_2] <= 1'b0;
            end else if (|pending) begin
              job          <= next_job;
              solve_length <= read_length;
              step         <= PREPARE_CYCLES - 3'd1;
              state        <= PREPARE;
            end
          end

          PREPARE: begin
            step <= step - 3'd1;
            if (step == 3'd0) begin
              divide_start <= 1'b1;
              state        <= DIVIDE;
            end
          end

          DIVIDE: begin
            if (divide_done) begin
              case (job)
                OFFSET_1: offset_1 <= divide_overflow ? OFFSET_MAX : quotient[17:0];
                OFFSET_2: offset_2 <= divide_overflow ? OFFSET_MAX : quotient[17:0];
                RATIO: begin
                  ratio          <= quotient;
                  ratio_overflow <= divide_overflow;
                  ratio_length   <= solve_length;
                end
                SLOPE_1: slope_1 <= (divide_overflow || ratio_overflow) ? '1 : quotient[27:0];
                default: slope_2 <= (divide_overflow || ratio_overflow) ? '1 : quotient[27:0];
              endcase
              solved[job] <= 1'b1;
              state       <= IDLE;
            end
          end

          MULTIPLY: begin
            sum_1      <= {2'b00, next_sum_1};
            sum_2      <= {2'b00, next_sum_2};
            carry_1    <= {2'b00, next_carry_1};
            carry_2    <= {2'b00, next_carry_2};
            multiplier <= {2'b00, multiplier[15:2]};
            step       <= step - 3'd1;
            if (step == 3'd0)
              state <= MERGE;
          end

          MERGE: begin
            sum_1   <= merged_sum_1;
            sum_2   <= merged_sum_2;
            carry_1 <= merged_carry_1;
            carry_2 <= merged_carry_2;
            step    <= SETTLE_CYCLES - 3'd1;
            state   <= SETTLE;
          end

          SETTLE: begin
            step <= step - 3'd1;
            if (step == 3'd0)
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

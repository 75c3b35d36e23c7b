// ============================================================================
//  guasm_sequencer.sv
//  Calibration and measurement sequence, header control
// ============================================================================

module guasm_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        recalibrate,
  input  logic [12:0] cal_window,
  input  logic [12:0] read_window,
  input  logic [9:0]  settle,
  input  logic        window_done,
  input  logic [15:0] window_count,
  input  logic        converter_ready,
  output logic        window_start,
  output logic        window_continuous,
  output logic        window_cancel,
  output logic [12:0] window_length,
  output logic        counter_clear,
  output logic        sel_vdd1,
  output logic        sel_cal,
  output logic        ring_en,
  output logic [1:0]  cal_req,
  output logic        cal_done,
  output logic        cal_error,
  output logic        measuring,
  output logic        converter_active,
  output logic        convert,
  output logic [15:0] cal_count_1,
  output logic [15:0] cal_count_2,
  output logic [15:0] cal_count_3,
  output logic [12:0] cal_length
);

  // The count reaches the window three cycles after the ring edge, so the
  // settle timer is lengthened by that much.
  localparam logic [10:0] PIPELINE     = 11'd3;
  localparam logic [10:0] CLEAR_CYCLES = 11'd6;
  localparam logic [10:0] SWAP_CYCLES  = 11'd2;
  localparam logic [10:0] CHECK_CYCLES = 11'd2;

  typedef enum logic [3:0] {
    IDLE,
    CLEAR,
    CAL_SETTLE,
    CAL_WINDOW,
    CHECK,
    SOLVE,
    SWAP,
    READ_SETTLE,
    READ,
    FAULT
  } state_t;

  state_t      state;
  state_t      state_next;
  logic [10:0] timer;
  logic [10:0] timer_next;
  logic [10:0] settle_cycles;
  logic [1:0]  level;
  logic [1:0]  level_next;
  logic        recalibrate_last;
  logic        recalibrate_rise;
  logic        discard;

  assign settle_cycles    = {1'b0, settle} + PIPELINE;
  assign recalibrate_rise = recalibrate && !recalibrate_last;

  // ---------------------------------------------------------------------------
  //  Calibration count check
  // ---------------------------------------------------------------------------

  // CHECK takes two cycles, the lower segment first.
  logic [15:0] lower;
  logic [15:0] upper;
  logic [15:0] step;
  logic [20:0] step_x25;
  logic        check_fault;

  assign lower       = timer[0] ? cal_count_1 : cal_count_2;
  assign upper       = timer[0] ? cal_count_2 : cal_count_3;
  assign step        = upper - lower;
  assign step_x25    = {5'd0, step} + {1'b0, step, 4'd0} + {2'd0, step, 3'd0};
  assign check_fault = lower == 16'd0 || upper <= lower
                     || step_x25 < {5'd0, lower};

  // ---------------------------------------------------------------------------
  //  Next state
  // ---------------------------------------------------------------------------

  always_comb begin
    state_next   = state;
    timer_next   = (timer == 11'd0) ? 11'd0 : timer - 11'd1;
    level_next   = level;
    window_start = 1'b0;
    convert      = 1'b0;

    if (!enable) begin
      state_next = IDLE;
    end else if (state == IDLE || recalibrate_rise) begin
      state_next = CLEAR;
      timer_next = CLEAR_CYCLES - 11'd1;
      level_next = 2'd1;
    end else begin
      case (state)
        CLEAR:
          if (timer == 11'd0) begin
            state_next = CAL_SETTLE;
            timer_next = settle_cycles;
          end

        CAL_SETTLE:
          if (timer == 11'd0) begin
            window_start = 1'b1;
            state_next   = CAL_WINDOW;
          end

        CAL_WINDOW:
          if (window_done) begin
            if (level == 2'd3) begin
              state_next = CHECK;
              timer_next = CHECK_CYCLES - 11'd1;
            end else begin
              level_next = level + 2'd1;
              state_next = CAL_SETTLE;
              timer_next = settle_cycles;
            end
          end

        CHECK:
          if (check_fault)
            state_next = FAULT;
          else if (timer == 11'd0)
            state_next = SOLVE;

        SOLVE:
          if (converter_ready) begin
            state_next = SWAP;
            timer_next = SWAP_CYCLES - 11'd1;
          end

        SWAP:
          if (timer == 11'd0) begin
            state_next = READ_SETTLE;
            timer_next = settle_cycles;
          end

        READ_SETTLE:
          if (timer == 11'd0) begin
            window_start = 1'b1;
            state_next   = READ;
          end

        READ:
          convert = window_done && !discard && window_count != 16'd0;

        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  //  Header and source controls
  // ---------------------------------------------------------------------------

  // Every control is registered from the next state. Only SWAP and CLEAR
  // lie between the two header states, so the headers are never on together.
  logic       sel_cal_next;
  logic       sel_vdd1_next;
  logic       clear_next;
  logic [1:0] cal_req_next;

  always_comb begin
    sel_cal_next  = 1'b0;
    sel_vdd1_next = 1'b0;
    clear_next    = 1'b0;
    cal_req_next  = 2'd0;
    case (state_next)
      IDLE, FAULT:
        clear_next = 1'b1;
      CLEAR: begin
        clear_next   = timer_next >= 11'd2;
        cal_req_next = level_next;
      end
      CAL_SETTLE, CAL_WINDOW, CHECK, SOLVE: begin
        sel_cal_next = 1'b1;
        cal_req_next = level_next;
      end
      READ_SETTLE, READ:
        sel_vdd1_next = 1'b1;
      default: ;
    endcase
  end

  assign window_continuous = state == READ;
  assign window_cancel     = state != CAL_WINDOW && state != READ;
  assign window_length     = (state == CAL_SETTLE) ? cal_length : read_window;
  assign measuring         = state == READ;
  assign converter_active  = state == SOLVE || state == SWAP
                           || state == READ_SETTLE || state == READ;

  // ---------------------------------------------------------------------------
  //  Registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      timer            <= '0;
      level            <= '0;
      recalibrate_last <= 1'b0;
      discard          <= 1'b0;
      cal_done         <= 1'b0;
      cal_error        <= 1'b0;
      counter_clear    <= 1'b1;
      sel_cal          <= 1'b0;
      sel_vdd1         <= 1'b0;
      ring_en          <= 1'b0;
      cal_req          <= 2'd0;
      cal_length       <= '0;
      cal_count_1      <= '0;
      cal_count_2      <= '0;
      cal_count_3      <= '0;
    end else begin
      state            <= state_next;
      timer            <= timer_next;
      level            <= level_next;
      recalibrate_last <= recalibrate;

      counter_clear <= clear_next;
      sel_cal       <= sel_cal_next;
      sel_vdd1      <= sel_vdd1_next;
      ring_en       <= sel_cal_next || sel_vdd1_next;
      cal_req       <= cal_req_next;

      if (state_next == CLEAR)
        cal_length <= cal_window;

      if (state == CAL_WINDOW && window_done)
        case (level)
          2'd1:    cal_count_1 <= window_count;
          2'd2:    cal_count_2 <= window_count;
          default: cal_count_3 <= window_count;
        endcase

      // A window that follows a zero count is dropped too, because the ring
      // may have restarted part way through it.
      if (state == READ_SETTLE)
        discard <= 1'b1;
      else if (window_done)
        discard <= state == READ && window_count == 16'd0;

      if (state_next == IDLE || state_next == CLEAR) begin
        cal_done  <= 1'b0;
        cal_error <= 1'b0;
      end else if (state_next == FAULT) begin
        cal_done  <= 1'b0;
        cal_error <= 1'b1;
      end else begin
        if (state == SOLVE && state_next == SWAP)
          cal_done <= 1'b1;
        if (state == READ && window_done && !discard)
          cal_error <= window_count == 16'd0;
      end
    end
  end

endmodule

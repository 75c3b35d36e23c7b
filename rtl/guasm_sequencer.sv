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
  input  logic        ring_moving,
  input  logic        ring_stalled,
  input  logic        converter_ready,
  input  logic        cal_bad,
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
  output logic        converter_upper,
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

  typedef enum logic [3:0] {
    IDLE,
    CLEAR,
    CAL_SETTLE,
    CAL_WINDOW,
    SOLVE,
    SWAP,
    READ_SETTLE,
    READ,
    FAULT
  } state_t;

  // Synthesis must keep the binary code. FSM extraction would re-encode
  // the state one-hot from its reachable codes and lose the way from an
  // unused code to FAULT.
  (* fsm_encoding = "none" *)
  state_t      state;
  state_t      state_next;
  logic [10:0] timer;
  logic [10:0] timer_next;
  logic [10:0] settle_cycles;
  logic [1:0]  level;
  logic [1:0]  level_next;
  logic        recalibrate_last;
  logic        recalibrate_rise;
  logic        load_length;
  logic        discard;
  logic        ring_stopped;

  assign recalibrate_rise = recalibrate && !recalibrate_last;

  // ---------------------------------------------------------------------------
  //  Next state
  // ---------------------------------------------------------------------------

  // The running next state assumes enable high and no restart. enable and
  // recalibrate are applied after it, and after the controls decoded from
  // it, so both ports reach every register through a gate or two.
  state_t      state_run;
  logic [10:0] timer_run;
  logic [10:0] timer_down;
  logic [1:0]  level_run;
  logic        load_run;
  logic        start_run;
  logic        restart;

  assign timer_down = (timer == 11'd0) ? 11'd0 : timer - 11'd1;
  assign restart    = state == IDLE || recalibrate_rise;

  always_comb begin
    state_run = state;
    timer_run = timer_down;
    level_run = level;
    load_run  = 1'b0;
    start_run = 1'b0;

    case (state)
      CLEAR:
        if (timer == 11'd0) begin
          state_run = CAL_SETTLE;
          timer_run = settle_cycles;
        end else begin
          load_run = 1'b1;
        end

      CAL_SETTLE:
        if (timer == 11'd0) begin
          start_run = 1'b1;
          state_run = CAL_WINDOW;
        end

      // A calibration window in which the ring stood still goes straight to
      // FAULT. Its short count can still rise by C_k/25 a level and pass
      // the count check.
      CAL_WINDOW:
        if (window_done) begin
          if (ring_stalled) begin
            state_run = FAULT;
          end else if (level == 2'd3) begin
            state_run = SOLVE;
          end else begin
            level_run = level + 2'd1;
            state_run = CAL_SETTLE;
            timer_run = settle_cycles;
          end
        end

      // The converter checks the three counts from its own quotients once
      // both segments are solved.
      SOLVE:
        if (converter_ready) begin
          if (cal_bad) begin
            state_run = FAULT;
          end else begin
            state_run = SWAP;
            timer_run = SWAP_CYCLES - 11'd1;
          end
        end

      SWAP:
        if (timer == 11'd0) begin
          state_run = READ_SETTLE;
          timer_run = settle_cycles;
        end

      READ_SETTLE:
        if (timer == 11'd0) begin
          start_run = 1'b1;
          state_run = READ;
        end

      IDLE, READ, FAULT: ;

      // Unused codes, reached only by an upset
      default:
        state_run = FAULT;
    endcase
  end

  always_comb begin
    if (!enable) begin
      state_next = IDLE;
      timer_next = timer_down;
      level_next = level;
    end else if (restart) begin
      state_next = CLEAR;
      timer_next = CLEAR_CYCLES - 11'd1;
      level_next = 2'd1;
    end else begin
      state_next = state_run;
      timer_next = timer_run;
      level_next = level_run;
    end
  end

  assign load_length  = enable && (restart || load_run);
  assign window_start = enable && !restart && start_run;

  // ---------------------------------------------------------------------------
  //  Header and source controls
  // ---------------------------------------------------------------------------

  // Every control is registered from the next state. Only SWAP and CLEAR
  // lie between the two header states, so the headers are never on together.
  // A restart enters CLEAR with the counter held clear and cal_req at 1.62 V.
  logic       sel_cal_run;
  logic       sel_vdd1_run;
  logic       clear_run;
  logic [1:0] cal_req_run;
  logic       sel_cal_next;
  logic       sel_vdd1_next;
  logic       clear_next;
  logic [1:0] cal_req_next;

  always_comb begin
    sel_cal_run  = 1'b0;
    sel_vdd1_run = 1'b0;
    clear_run    = 1'b0;
    cal_req_run  = 2'd0;
    case (state_run)
      IDLE, FAULT:
        clear_run = 1'b1;
      CLEAR: begin
        clear_run   = timer_run >= 11'd2;
        cal_req_run = level_run;
      end
      CAL_SETTLE, CAL_WINDOW, SOLVE: begin
        sel_cal_run = 1'b1;
        cal_req_run = level_run;
      end
      READ_SETTLE, READ:
        sel_vdd1_run = 1'b1;
      default: ;
    endcase
  end

  assign sel_cal_next  = enable && !restart && sel_cal_run;
  assign sel_vdd1_next = enable && !restart && sel_vdd1_run;
  assign clear_next    = !enable || restart || clear_run;
  assign cal_req_next  = !enable ? 2'd0 : restart ? 2'd1 : cal_req_run;

  // A reading started as enable falls or recalibrate rises is dropped by
  // the converter on the next cycle, so convert leaves both inputs out. A
  // window in which the ring stood still for a cycle, or had stopped at its
  // end, is short, so its reading is dropped too.
  assign ring_stopped      = window_count == 16'd0 || ring_stalled || !ring_moving;
  assign convert           = state == READ && window_done && !discard && !ring_stopped;
  assign window_continuous = state == READ;
  assign window_cancel     = state != CAL_WINDOW && state != READ;
  assign window_length     = (state == CAL_SETTLE) ? cal_length : read_window;
  assign measuring         = state == READ;

  // The converter starts on the lower segment once C2 is stored, and on the
  // upper one once C3 is, so only the upper segment's jobs lie between the
  // last window and cal_done. A failed check drops both.
  assign converter_upper   = state == SOLVE || state == SWAP || state == READ_SETTLE
                           || state == READ;
  assign converter_active  = converter_upper || (level == 2'd3
                           && (state == CAL_SETTLE || state == CAL_WINDOW));

  // ---------------------------------------------------------------------------
  //  Registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      timer            <= '0;
      settle_cycles    <= '0;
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

      // The settle port is registered with its allowance added, so a new
      // value takes effect a cycle later.
      settle_cycles <= {1'b0, settle} + PIPELINE;

      counter_clear <= clear_next;
      sel_cal       <= sel_cal_next;
      sel_vdd1      <= sel_vdd1_next;
      ring_en       <= sel_cal_next || sel_vdd1_next;
      cal_req       <= cal_req_next;

      if (load_length)
        cal_length <= cal_window;

      if (state == CAL_WINDOW && window_done)
        case (level)
          2'd1:    cal_count_1 <= window_count;
          2'd2:    cal_count_2 <= window_count;
          default: cal_count_3 <= window_count;
        endcase

      // A window that follows a stopped ring is dropped too, because the
      // ring may have restarted part way through it.
      if (state == READ_SETTLE)
        discard <= 1'b1;
      else if (window_done)
        discard <= state == READ && ring_stopped;

      if (!enable || restart || state_run == CLEAR) begin
        cal_done  <= 1'b0;
        cal_error <= 1'b0;
      end else if (state_run == FAULT) begin
        cal_done  <= 1'b0;
        cal_error <= 1'b1;
      end else begin
        if (state == SOLVE && state_run == SWAP)
          cal_done <= 1'b1;
        // A stopped ring is flagged even in a discarded window, or a ring
        // dead from the header change would never be reported.
        if (state == READ && window_done && ring_stopped)
          cal_error <= 1'b1;
        else if (state == READ && window_done && !discard)
          cal_error <= 1'b0;
      end
    end
  end

endmodule

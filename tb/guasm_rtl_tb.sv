// ============================================================================
//  guasm_rtl_tb.sv
//  Logic testbench with a behavioural ring
// ============================================================================

// The ring frequency is piecewise linear in the selected supply (330, 420 and
// 510 MHz at 1.62, 1.80 and 1.98 V). The bench around the real-number model
// is separate and judged by sign-off.

`timescale 1ps/1fs
module guasm_rtl_tb;
  logic clk = 0, rst_n = 0, ring_clk = 0, enable = 0, recalibrate = 0;
  logic [12:0] cal_window = 800, read_window = 400;
  logic [9:0]  settle = 100;
  logic sel_vdd1, sel_cal, ring_en, cal_done, cal_error, reading_valid;
  logic [1:0] cal_req;
  logic [14:0] reading;
  logic [15:0] count;

  guasm_logic dut (.*);

  // ring model: MHz at 1.62, 1.80, 1.98 V, piecewise linear, extended
  real f_lo = 330, f_mid = 420, f_hi = 510;
  real vdd1 = 1.70;
  real f_override = 0;      // >0: ring frequency in PA mode
  int  dead = 0, stuck = 0;
  int  errors = 0;

  function real ring_mhz(real v);
    real f;
    if (v < 1.80) f = f_mid + (v - 1.80) / 0.18 * (f_mid - f_lo);
    else          f = f_mid + (v - 1.80) / 0.18 * (f_hi - f_mid);
    return f;
  endfunction

  function automatic int popcount(input logic [15:0] x);
    int k; popcount = 0;
    for (k = 0; k < 16; k++) popcount += x[k];
  endfunction

  function real supply();
    if (sel_vdd1) return vdd1;
    if (stuck) return 1.80;
    case (cal_req)
      2'd1: return 1.62;
      2'd3: return 1.98;
      default: return 1.80;
    endcase
  endfunction

  real f_now;
  always #5000 clk = ~clk;

  initial begin : ring
    real half;
    forever begin
      if (ring_en && !dead) begin
        f_now = (sel_vdd1 && f_override > 0) ? f_override : ring_mhz(supply());
        half = 1.0e6 / (2.0 * f_now);
        #(half) ring_clk = ~ring_clk;
      end else begin
        ring_clk = 0;
        @(ring_en or dead);
      end
    end
  end

  // Gray copy moves exactly one bit per ring edge, binary counts every edge
  int ring_edges = 0, gray_bad = 0, binary_bad = 0;
  logic [15:0] gray_before;
  // The Gray copy has no reset, so the first edge after a clear reloads it
  // and may move several bits.
  wire [15:0] ring_gray = dut.ring_gray;
  logic [15:0] expected_binary = 16'd0;
  logic gray_reloaded = 0;
  always @(posedge dut.counter_clear) begin
    expected_binary = 16'd0;
    gray_reloaded = 0;
  end
  always @(posedge ring_clk) begin
    gray_before = ring_gray;
    #1;
    if (!dut.counter_clear) begin
      ring_edges++;
      expected_binary++;
      if (gray_reloaded && popcount(gray_before ^ ring_gray) != 1) gray_bad++;
      gray_reloaded = 1;
      if (dut.ring_counter.binary !== expected_binary) binary_bad++;
      if (ring_gray !== ((expected_binary - 16'd1) ^ ((expected_binary - 16'd1) >> 1))) binary_bad++;
    end
  end

  // Header rules
  logic last_vdd1 = 0, last_cal = 0;
  int header_bad = 0;
  logic last_enable = 0;
  always @(posedge clk) begin
    #1;
    if (sel_vdd1 && sel_cal) begin header_bad++; $display("%t both on", $time); end
    if ((last_cal && sel_vdd1) || (last_vdd1 && sel_cal)) begin header_bad++; $display("%t direct swap", $time); end
    if (ring_en && !(sel_vdd1 || sel_cal)) begin header_bad++; $display("%t ring without header", $time); end
    if (sel_vdd1 && cal_req != 0) begin header_bad++; $display("%t cal_req in measurement", $time); end
    if (!enable && !last_enable && (sel_vdd1 || sel_cal || ring_en || cal_req != 0)) begin header_bad++; $display("%t on while disabled", $time); end
    last_vdd1 = sel_vdd1; last_cal = sel_cal; last_enable = enable;
  end

  // Fixed-point reference of the converter
  localparam longint SLOPE_MAX  = (64'd1 << 28) - 1;
  localparam longint OFFSET_MAX = (64'd1 << 18) - 1;

  function automatic longint reference_reading(input longint c1, c2, c3, wc, wr, n);
    longint step_1, step_2, slope_1, slope_2, offset_1, offset_2;
    longint excess_1, excess_2, level;
    step_1   = (c2 - c1) & 16'hFFFF;
    step_2   = (c3 - c2) & 16'hFFFF;
    slope_1  = (wr * step_1 == 0) ? SLOPE_MAX : ((45 * wc) << 23) / (wr * step_1);
    slope_2  = (wr * step_2 == 0) ? SLOPE_MAX : ((45 * wc) << 23) / (wr * step_2);
    offset_1 = (step_1 == 0) ? OFFSET_MAX : 5760 * c2 / step_1;
    offset_2 = (step_2 == 0) ? OFFSET_MAX : 5760 * c2 / step_2;
    if (slope_1 > SLOPE_MAX)   slope_1  = SLOPE_MAX;
    if (slope_2 > SLOPE_MAX)   slope_2  = SLOPE_MAX;
    if (offset_1 > OFFSET_MAX) offset_1 = OFFSET_MAX;
    if (offset_2 > OFFSET_MAX) offset_2 = OFFSET_MAX;
    excess_1 = ((n * slope_1) >> 16) - offset_1;
    excess_2 = ((n * slope_2) >> 16) - offset_2;
    level = (((slope_1 >= slope_2) == (excess_1 < excess_2)) ? excess_1 : excess_2) + 57602;
    if (level < 0) return 0;
    level = level >> 2;
    return (level > 32767) ? 32767 : level;
  endfunction

  // Reading capture
  int n_readings = 0, n_windows = 0, formula_bad = 0, exact_bad = 0;
  real worst_formula = 0;
  real last_mv;
  longint expected_reading;
  always @(posedge clk) if (dut.window_done && dut.measuring) n_windows++;
  always @(posedge clk) begin
    if (reading_valid) begin
      real c1, c2, c3, n, wc, wr, nn, v, lsb, err;
      c1 = dut.cal_count_1; c2 = dut.cal_count_2; c3 = dut.cal_count_3;
      wc = dut.cal_length; wr = dut.count_length; n = count;
      nn = n * wc / wr;
      if (nn < c2) v = 1620 + (nn - c1) * 180 / (c2 - c1);
      else         v = 1800 + (nn - c2) * 180 / (c3 - c2);
      lsb = v * 8;
      if (lsb < 0) lsb = 0;
      if (lsb > 32767) lsb = 32767;
      err = reading - lsb; if (err < 0) err = -err;
      if (err > worst_formula) worst_formula = err;
      if (err > 2.0) formula_bad++;
      expected_reading = reference_reading(dut.cal_count_1, dut.cal_count_2, dut.cal_count_3,
                                           dut.cal_length, dut.count_length, count);
      if (reading !== expected_reading) begin
        exact_bad++;
        if (exact_bad <= 5)
          $display("%t reading %0d, reference %0d", $time, reading, expected_reading);
      end
      n_readings++;
      last_mv = reading / 8.0;
    end
  end

  // Cycles from the end of a read window to its reading
  int since_window = -1, worst_latency = 0;
  always @(posedge clk) begin
    if (dut.window_done && dut.measuring) since_window = 0;
    else if (since_window >= 0) since_window++;
    if (reading_valid && since_window > worst_latency) worst_latency = since_window;
  end

  // Multicycle operands
  // flow/guasm_logic.sdc gives each of these paths N cycles, so every
  // operand that a capture uses must have held its value for the N cycles
  // before it. Ages are taken at the clock edge, before it updates anything.
  localparam int DIVIDER_CYCLES = 3;
  localparam int READING_CYCLES = 6;

  // Converter state and job codes
  localparam logic [2:0] STATE_PREPARE = 3'd1;
  localparam logic [2:0] STATE_ROUND   = 3'd7;
  localparam logic [2:0] JOB_OFFSET_1  = 3'd0;
  localparam logic [2:0] JOB_OFFSET_2  = 3'd1;
  localparam logic [2:0] JOB_RATIO     = 3'd2;
  localparam logic [2:0] JOB_SLOPE_1   = 3'd3;
  localparam logic [2:0] JOB_SLOPE_2   = 3'd4;

  localparam int C1       = 0;
  localparam int C2       = 1;
  localparam int C3       = 2;
  localparam int WC       = 3;
  localparam int SUM_1    = 4;
  localparam int SUM_2    = 5;
  localparam int CARRY_1  = 6;
  localparam int CARRY_2  = 7;
  localparam int SLOPE_1  = 8;
  localparam int SLOPE_2  = 9;
  localparam int OPERANDS = 10;

  logic [29:0] operand_value [OPERANDS];
  logic [29:0] operand_last  [OPERANDS];
  int          operand_age   [OPERANDS];
  int divider_captures = 0, divider_early = 0;
  int lane_captures = 0, lane_early = 0;
  int slope_captures = 0, slope_early = 0;

  function automatic bit young(input int index, input int cycles);
    return operand_age[index] < cycles;
  endfunction

  always @(posedge clk) begin : multicycle_watch
    logic [2:0] state, job;
    logic lower_job, upper_job;
    state     = dut.converter.state;
    job       = dut.converter.job;
    lower_job = job == JOB_OFFSET_1 || job == JOB_SLOPE_1;
    upper_job = job == JOB_OFFSET_2 || job == JOB_SLOPE_2;

    operand_value[C1]       = dut.cal_count_1;
    operand_value[C2]       = dut.cal_count_2;
    operand_value[C3]       = dut.cal_count_3;
    operand_value[WC]       = dut.cal_length;
    operand_value[SUM_1]    = dut.converter.sum_1;
    operand_value[SUM_2]    = dut.converter.sum_2;
    operand_value[CARRY_1]  = dut.converter.carry_1;
    operand_value[CARRY_2]  = dut.converter.carry_2;
    operand_value[SLOPE_1]  = dut.converter.slope_1;
    operand_value[SLOPE_2]  = dut.converter.slope_2;
    for (int i = 0; i < OPERANDS; i++) begin
      if (operand_value[i] !== operand_last[i]) operand_age[i] = 1;
      else operand_age[i]++;
      operand_last[i] = operand_value[i];
    end

    // The divider's load takes the dividend and the divisor together
    if (state == STATE_PREPARE && dut.converter.step == 0) begin
      divider_captures++;
      if ((job == JOB_RATIO && young(WC, DIVIDER_CYCLES))
          || (lower_job && (young(C1, DIVIDER_CYCLES) || young(C2, DIVIDER_CYCLES)))
          || (upper_job && (young(C2, DIVIDER_CYCLES) || young(C3, DIVIDER_CYCLES))))
        divider_early++;
    end

    // Reading taken from the levels and the slope comparison
    if (state == STATE_ROUND) begin
      lane_captures++;
      slope_captures++;
      if (young(SUM_1, READING_CYCLES) || young(SUM_2, READING_CYCLES)
          || young(CARRY_1, READING_CYCLES) || young(CARRY_2, READING_CYCLES))
        lane_early++;
      if (young(SLOPE_1, READING_CYCLES) || young(SLOPE_2, READING_CYCLES))
        slope_early++;
    end
  end

  task automatic report_multicycle();
    $display("divider captures %0d, %0d with an operand held under %0d cycles",
             divider_captures, divider_early, DIVIDER_CYCLES);
    check(divider_captures > 0 && divider_early == 0, "divider operands hold still");
    $display("readings taken %0d, %0d with a lane word held under %0d cycles, %0d with a slope",
             lane_captures, lane_early, READING_CYCLES, slope_early);
    check(lane_captures > 0 && lane_early == 0, "merged lane words hold still");
    check(slope_captures > 0 && slope_early == 0, "slopes hold still");
  endtask

  task automatic finish_run();
    $display("%s: %0d failures", errors == 0 ? "ALL PASS" : "FAILED", errors);
    $finish;
  endtask

  // Calibration time from reset release, bounded by the windows, the
  // settles and 1 us for clearing, the pipeline, the check and the divider
  realtime reset_release = 0, cal_done_rise = 0;
  real cal_us, cal_limit_us;
  always @(posedge cal_done) cal_done_rise = $realtime;

  task automatic check_cal_time();
    cal_us       = (cal_done_rise - reset_release) / 1.0e6;
    cal_limit_us = (3 * (cal_window + settle) + 100) / 100.0;
    $display("calibration time at settle %0d: %.2f us, limit %.2f us", settle, cal_us, cal_limit_us);
    check(cal_done && cal_done_rise > reset_release && cal_us <= cal_limit_us, "calibration time within limit");
  endtask

  task automatic start_up();
    rst_n = 0; enable = 0; recalibrate = 0;
    repeat (5) @(posedge clk);
    @(negedge clk); rst_n = 1; reset_release = $realtime;
    repeat (3) @(posedge clk);
    @(negedge clk); enable = 1;
  endtask

  task automatic wait_cal(input int limit);
    int i;
    for (i = 0; i < limit; i++) begin
      @(posedge clk);
      if (cal_done || cal_error) break;
    end
  endtask

  task automatic wait_readings(input int k, input int limit);
    int start, i;
    start = n_readings;
    for (i = 0; i < limit && n_readings < start + k; i++) @(posedge clk);
  endtask

  task automatic check(input bit ok, input string what);
    if (ok) $display("PASS  %s", what);
    else begin $display("FAIL  %s", what); errors++; end
  endtask

  real count_mv;
  int r0, w0, cal_cycles;
  initial begin
    // ---- normal calibration and a reading at 1.70 V
    start_up();
    cal_cycles = 0;
    while (!cal_done && !cal_error && cal_cycles < 20000) begin @(posedge clk); cal_cycles++; end
    $display("calibration took %0d cycles, C = %0d %0d %0d", cal_cycles, dut.cal_count_1, dut.cal_count_2, dut.cal_count_3);
    check(cal_done && !cal_error, "calibration completes");
    check_cal_time();
    wait_readings(4, 20000);
    count_mv = 180.0 / ((dut.cal_count_2 - dut.cal_count_1) * 400.0 / 800.0);
    $display("reading %0d (%.3f mV), one count %.3f mV", reading, reading / 8.0, count_mv);
    check(n_readings >= 4, "readings arrive");
    check((reading / 8.0 - 1700.0) <= count_mv && (1700.0 - reading / 8.0) <= count_mv, "1.70 V within one count");

    // Multicycle checks alone, for the planted multicycle bugs
    if ($test$plusargs("multicycle_only")) begin
      report_multicycle();
      finish_run();
    end

    // ---- one strobe a read window
    r0 = n_readings; w0 = n_windows;
    repeat (400 * 10) @(posedge clk);
    $display("windows %0d readings %0d", n_windows - w0, n_readings - r0);
    check(n_windows - w0 >= 9 && (n_readings - r0) == (n_windows - w0), "one reading per read window");

    // ---- other supply values
    vdd1 = 1.95; wait_readings(3, 20000);
    $display("1.95 V -> %.3f mV", reading / 8.0);
    check((reading / 8.0 - 1950.0) <= count_mv && (1950.0 - reading / 8.0) <= count_mv, "1.95 V within one count");
    vdd1 = 1.62; wait_readings(3, 20000);
    $display("1.62 V -> %.3f mV", reading / 8.0);
    check((reading / 8.0 - 1620.0) <= count_mv && (1620.0 - reading / 8.0) <= count_mv, "1.62 V within one count");
    vdd1 = 1.5; wait_readings(3, 20000);
    $display("1.50 V -> %.3f mV", reading / 8.0);
    check((reading / 8.0 - 1500.0) <= count_mv && (1500.0 - reading / 8.0) <= count_mv, "1.50 V extends lower segment");

    // ---- read window 400 -> 50 without recalibration
    vdd1 = 1.70;
    wait_readings(2, 20000);
    r0 = n_readings; w0 = n_windows;
    @(negedge clk); read_window = 50;
    wait_readings(20, 40000);
    count_mv = 180.0 / ((dut.cal_count_2 - dut.cal_count_1) * 50.0 / 800.0);
    $display("after change: windows %0d readings %0d, reading %.3f mV, one count %.3f mV, count_length %0d",
             n_windows - w0, n_readings - r0, reading / 8.0, count_mv, dut.count_length);
    check(dut.count_length == 50 && (reading / 8.0 - 1700.0) <= count_mv && (1700.0 - reading / 8.0) <= count_mv,
          "read window 50 reading within one count");
    check(cal_done && !cal_error, "no recalibration needed");
    r0 = n_readings; w0 = n_windows;
    repeat (50 * 20) @(posedge clk);
    check((n_readings - r0) == (n_windows - w0) && n_windows - w0 >= 19, "one reading per 50-cycle window");
    @(negedge clk); read_window = 25;
    wait_readings(10, 40000);
    r0 = n_readings; w0 = n_windows;
    repeat (25 * 40) @(posedge clk);
    $display("25-cycle windows %0d readings %0d, reading %.3f mV", n_windows - w0, n_readings - r0, reading / 8.0);
    check((n_readings - r0) == (n_windows - w0) && n_windows - w0 >= 39, "keeps up with 25-cycle window");
    @(negedge clk); read_window = 400;
    wait_readings(3, 40000);

    // ---- recalibrate, then enable low
    @(negedge clk); recalibrate = 1; @(negedge clk); recalibrate = 0;
    repeat (3) @(posedge clk);
    check(!cal_done && !sel_vdd1, "recalibrate restarts calibration");
    wait_cal(20000);
    check(cal_done && !cal_error, "recalibration completes");
    wait_readings(2, 20000);
    check((reading / 8.0 - 1700.0) <= 0.6 && (1700.0 - reading / 8.0) <= 0.6, "reading after recalibration");
    @(negedge clk); enable = 0;
    repeat (3) @(posedge clk);
    check(!sel_vdd1 && !sel_cal && !ring_en && cal_req == 0 && !cal_done, "enable low returns to idle");

    // ---- nonlinear ring: readings at calibration points stay exact
    f_lo = 300; f_mid = 420; f_hi = 480;
    vdd1 = 1.90;
    @(negedge clk); enable = 1;
    wait_cal(20000);
    wait_readings(3, 20000);
    count_mv = 180.0 / ((dut.cal_count_3 - dut.cal_count_2) * 400.0 / 800.0);
    $display("unequal segments: 1.90 V -> %.3f mV", reading / 8.0);
    check((reading / 8.0 - 1900.0) <= count_mv && (1900.0 - reading / 8.0) <= count_mv, "upper segment, unequal slopes");
    vdd1 = 1.65;
    wait_readings(3, 20000);
    count_mv = 180.0 / ((dut.cal_count_2 - dut.cal_count_1) * 400.0 / 800.0);
    $display("unequal segments: 1.65 V -> %.3f mV", reading / 8.0);
    check((reading / 8.0 - 1650.0) <= count_mv && (1650.0 - reading / 8.0) <= count_mv, "lower segment, unequal slopes");
    @(negedge clk); enable = 0; repeat (3) @(posedge clk);

    // ---- clamp at zero and saturation
    f_lo = 400; f_mid = 417; f_hi = 435;
    @(negedge clk); enable = 1;
    wait_cal(20000);
    check(cal_done && !cal_error, "steep calibration accepted");
    f_override = 150;
    wait_readings(3, 20000);
    $display("slow ring -> reading %0d", reading);
    check(reading == 0, "clamped at zero");
    f_override = 650;
    wait_readings(3, 20000);
    $display("fast ring -> reading %0d", reading);
    check(reading == 15'h7FFF, "saturated at full scale");
    f_override = 0;
    @(negedge clk); enable = 0; repeat (3) @(posedge clk);

    // ---- stuck source
    f_lo = 330; f_mid = 420; f_hi = 510;
    stuck = 1;
    r0 = n_readings;
    @(negedge clk); enable = 1;
    wait_cal(20000);
    repeat (2000) @(posedge clk);
    check(cal_error && !cal_done && n_readings == r0 && !ring_en, "stuck source gives cal_error");
    @(negedge clk); enable = 0; repeat (3) @(posedge clk);
    stuck = 0;

    // ---- stopped ring
    dead = 1;
    @(negedge clk); enable = 1;
    wait_cal(20000);
    repeat (2000) @(posedge clk);
    check(cal_error && !cal_done && n_readings == r0, "stopped ring gives cal_error");
    @(negedge clk); enable = 0; repeat (3) @(posedge clk);
    dead = 0;

    // ---- ring stops during measurement
    vdd1 = 1.70;
    @(negedge clk); enable = 1;
    wait_cal(20000);
    wait_readings(2, 20000);
    dead = 1;
    repeat (3000) @(posedge clk);
    r0 = n_readings;
    repeat (2000) @(posedge clk);
    check(cal_error && n_readings == r0, "zero read count gives cal_error and no reading");
    dead = 0;
    wait_readings(1, 20000);
    $display("first reading after restart %.3f mV, cal_error %0d", reading / 8.0, cal_error);
    check(!cal_error && (reading / 8.0 - 1700.0) <= 0.6 && (1700.0 - reading / 8.0) <= 0.6, "first reading after a restart is whole");
    wait_readings(2, 20000);
    $display("then %.3f mV, cal_error %0d", reading / 8.0, cal_error);
    check(!cal_error && (reading / 8.0 - 1700.0) <= 0.6 && (1700.0 - reading / 8.0) <= 0.6, "readings resume with the ring");
    @(negedge clk); enable = 0; repeat (3) @(posedge clk);

    // ---- settle 50, enable held through reset
    settle = 50;
    @(negedge clk); rst_n = 0; enable = 1;
    repeat (5) @(posedge clk);
    @(negedge clk); rst_n = 1; reset_release = $realtime;
    wait_cal(20000);
    check(cal_done && !cal_error, "calibration at settle 50 completes");
    check_cal_time();
    wait_readings(2, 20000);
    check((reading / 8.0 - 1700.0) <= 0.6 && (1700.0 - reading / 8.0) <= 0.6, "reading at settle 50");
    @(negedge clk); enable = 0; repeat (3) @(posedge clk);

    $display("ring edges %0d, gray errors %0d, binary errors %0d", ring_edges, gray_bad, binary_bad);
    check(gray_bad == 0 && binary_bad == 0 && ring_edges > 10000, "Gray one bit per edge, binary exact");
    check(header_bad == 0, "header and source rules");
    $display("readings %0d, worst error against formula %.2f LSB, over 2 LSB %0d", n_readings, worst_formula, formula_bad);
    check(formula_bad == 0, "fixed-point error within 2 LSB");
    $display("longest reading latency %0d cycles after window_done", worst_latency);
    check(worst_latency > 0 && worst_latency <= 22, "reading within 22 cycles of its window");
    $display("readings against the fixed-point reference: %0d differ", exact_bad);
    check(exact_bad == 0 && n_readings > 100, "every reading equals the fixed-point reference");
    report_multicycle();
    finish_run();
  end
endmodule

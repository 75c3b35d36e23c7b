// ============================================================================
//  guasm_logic_tb.sv
//  Self-checking logic bench around the ring model
// ============================================================================

`timescale 1ps/1fs

module guasm_logic_tb;

  // ---------------------------------------------------------------------------
  //  Logic, ring model and calibration source
  // ---------------------------------------------------------------------------

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        recalibrate = 1'b0;
  logic [12:0] cal_window = 13'd800;
  logic [12:0] read_window = 13'd400;
  logic [9:0]  settle = 10'd50;
  wire         ring_clk;
  logic        sel_vdd1, sel_cal, ring_en, cal_done, cal_error, reading_valid;
  logic [1:0]  cal_req;
  logic [14:0] reading;
  logic [15:0] count;

  real vdd1 = 1.80;
  real vcal_level = 1.80;
  real vss1 = 0.0;
  real temp = 27.0;

  logic [1:0] stuck        = 2'd0;
  logic       stand_in     = 1'b0;
  logic       stand_in_clk = 1'b0;

  guasm_logic dut (.*);

  guasm_ring_model ring (
    .vdd1       (vdd1),
    .vcal_level (vcal_level),
    .vss1       (vss1),
    .temp       (temp),
    .sel_vdd1   (sel_vdd1),
    .sel_cal    (sel_cal),
    .ring_en    (ring_en),
    .ring_clk   (ring_clk)
  );

  always #5000 clk = ~clk;

  // A reading reaches zero only after a calibration whose C1 exceeds nine
  // segment steps, and the model's ring is far steeper than that. The clamp
  // check therefore forces this stand-in onto ring_clk: 400, 417 and 435 MHz
  // at the three levels and 200 MHz through PA, slow enough to clamp and fast
  // enough to move the sample every cycle.
  always begin
    wait (stand_in && ring_en);
    if (sel_vdd1)
      #2500 stand_in_clk = ~stand_in_clk;
    else if (cal_req == 2'd1)
      #1250 stand_in_clk = ~stand_in_clk;
    else if (cal_req == 2'd3)
      #1149.425 stand_in_clk = ~stand_in_clk;
    else
      #1199.041 stand_in_clk = ~stand_in_clk;
  end

  // Ideal level with 20 ns edges, parked at 1.80 V when cal_req is 0. A
  // stuck source stays at 1.80 V (stuck 1) or creeps 1 mV a level (stuck 2),
  // which gives counts that rise, but by far less than C_k/25.
  function automatic real requested(input logic [1:0] code);
    if (stuck == 2'd1 || (stuck == 2'd2 && code == 2'd0))
      return 1.80;
    if (stuck == 2'd2)
      return 1.798 + 0.001 * code;
    case (code)
      2'd1:    return 1.62;
      2'd3:    return 1.98;
      default: return 1.80;
    endcase
  endfunction

  // A request that changes during a ramp is followed once the ramp ends.
  always @(cal_req or stuck) begin : source
    real from;
    real to;
    do begin
      from = vcal_level;
      to   = requested(cal_req);
      for (int k = 1; k < 20; k++)
        #1000 vcal_level = from + (to - from) * k / 20.0;
      #1000 vcal_level = to;
    end while (vcal_level != requested(cal_req));
  end

  // Ring period, and its value at each settled calibration level
  realtime last_edge = 0;
  realtime period = 0;
  realtime period_at [1:3] = '{0, 0, 0};

  always @(posedge ring_clk) begin
    period    = $realtime - last_edge;
    last_edge = $realtime;
  end

  always @(posedge clk)
    if (sel_cal && stuck == 2'd0 && !stand_in && cal_req != 2'd0 && vcal_level == requested(cal_req)
        && $realtime - last_edge < 10_000)
      period_at[cal_req] = period;

  // ---------------------------------------------------------------------------
  //  Check report
  // ---------------------------------------------------------------------------

  // Details are built without ?: because Icarus 13 returns an empty string
  // from a conditional between two strings.
  int failures = 0;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      $display("PASS  %s", name);
    end else begin
      $display("FAIL  %s  %s", name, detail);
      failures++;
    end
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // ---------------------------------------------------------------------------
  //  Gray copy and binary count on every ring edge
  // ---------------------------------------------------------------------------

  function automatic logic [15:0] gray_of(input logic [15:0] value);
    return value ^ (value >> 1);
  endfunction

  // Icarus 13 miscounts $countones of an expression (8000 ^ 0000 gives 14).
  function automatic int ones(input logic [15:0] value);
    ones = 0;
    for (int k = 0; k < 16; k++)
      ones += value[k];
  endfunction

  // The Gray copy has no reset, so the first edge after a clear reloads it
  // from the cleared count and may move several bits. Every later edge
  // moves exactly one.
  wire [15:0] ring_gray = dut.ring_gray;
  logic [15:0] expected_binary = 16'd0;
  logic        gray_reloaded = 1'b0;
  int          gray_edges = 0;
  int          gray_errors = 0;
  int          top_carries = 0;
  int          wraps = 0;
  string       gray_detail = "";

  always @(posedge dut.counter_clear) begin
    expected_binary = 16'd0;
    gray_reloaded   = 1'b0;
  end

  always @(posedge ring_clk) begin : gray_watch
    logic [15:0] previous;
    logic        one_bit;
    previous = ring_gray;
    #1;
    if (dut.counter_clear) begin
      expected_binary = 16'd0;
      gray_reloaded   = 1'b0;
    end else begin
      one_bit       = ones(previous ^ ring_gray) == 1 || !gray_reloaded;
      gray_reloaded = 1'b1;
      expected_binary = expected_binary + 16'd1;
      gray_edges++;
      if (expected_binary[11:0] == 12'd0)
        top_carries++;
      if (expected_binary == 16'd0)
        wraps++;
      if (!one_bit
          || dut.ring_counter.binary !== expected_binary
          || ring_gray !== gray_of(expected_binary - 16'd1)) begin
        if (gray_errors == 0)
          gray_detail = $sformatf(", first at %.4f us Gray %h to %h, binary %h against %h",
                                  $realtime / 1.0e6, previous, ring_gray,
                                  dut.ring_counter.binary, expected_binary);
        gray_errors++;
      end
    end
  end

  // ---------------------------------------------------------------------------
  //  Window counts against ring edges
  // ---------------------------------------------------------------------------

  // The edge count moves by nonblocking assignment and is recorded at every
  // clock edge, so a ring edge coinciding with a clock edge falls after the
  // record, as it does in the synchroniser's first flops. A count is the
  // difference of two samples taken PIPELINE clock edges before the window's
  // base and end edges.
  localparam int HISTORY  = 16384;
  localparam int PIPELINE = 3;

  int unsigned ring_edges = 0;
  int unsigned cycle = 0;
  int unsigned edges_at [HISTORY];

  always @(posedge ring_clk) ring_edges <= ring_edges + 1;

  always @(posedge clk) begin
    edges_at[cycle % HISTORY] = ring_edges;
    cycle = cycle + 1;
  end

  int    window_checks = 0;
  int    calibration_windows = 0;
  int    window_exact = 0;
  int    window_misses = 0;
  string window_detail = "";

  always @(posedge clk) begin : window_watch
    int unsigned length;
    int unsigned last;
    logic [15:0] cycles;
    logic [15:0] error;
    #1;
    if (dut.window_done === 1'b1) begin
      length = (dut.count_length > 13'd1) ? dut.count_length : 1;
      last   = cycle - 1 - PIPELINE;
      if (cycle > length + PIPELINE + 1) begin
        cycles = edges_at[last % HISTORY] - edges_at[(last - length) % HISTORY];
        error  = count - cycles;
        window_checks++;
        if (sel_cal)
          calibration_windows++;
        if (error == 16'd0) begin
          window_exact++;
        end else if (error != 16'd1 && error != 16'hFFFF) begin
          if (window_misses == 0)
            window_detail = $sformatf(", first a window of %0d cycles ending at %.3f us counted %0d, ring made %0d",
                                      length, $realtime / 1.0e6, count, cycles);
          window_misses++;
        end
      end
    end
  end

  // In continuous mode the cycles between two window ends are the length
  // of the window just counted. The count and length that the converter
  // takes are kept, because a reading can come after later windows. The
  // converter takes a window only while idle (state code 0). The values are
  // kept at the falling edge, so a reading strobe never sees those of a
  // window taken on its own cycle.
  int unsigned done_cycle = 0;
  int unsigned done_spacing = 0;
  int unsigned converted_count = 0;
  int unsigned converted_length = 0;

  always @(negedge clk) begin : spacing_watch
    if (dut.window_done === 1'b1) begin
      done_spacing = cycle - done_cycle;
      done_cycle   = cycle;
    end
    if (dut.converter.accept === 1'b1 && dut.converter.state == 3'd0) begin
      converted_count  = count;
      converted_length = done_spacing;
    end
  end

  // ---------------------------------------------------------------------------
  //  Headers and source request
  // ---------------------------------------------------------------------------

  localparam realtime BREAK_MIN = 20_000;    // break before make, 2 cycles

  int         both_on = 0;
  int         direct_swaps = 0;
  int         changes_to_pa = 0;
  int         changes_to_pb = 0;
  realtime    shortest_break = 1.0e12;
  realtime    headers_off_at = 0;
  logic [1:0] headers_before = 2'b00;
  logic [1:0] last_header = 2'b00;

  always @(sel_vdd1 or sel_cal) begin : header_watch
    logic [1:0] headers;
    headers = {sel_vdd1, sel_cal};
    if (headers === 2'b11)
      both_on++;
    if (headers === 2'b00 && headers_before !== 2'b00)
      headers_off_at = $realtime;
    if (headers === 2'b10 || headers === 2'b01) begin
      if (last_header != 2'b00 && headers != last_header) begin
        if (headers == 2'b10)
          changes_to_pa++;
        else
          changes_to_pb++;
        if (headers_before !== 2'b00)
          direct_swaps++;
        else if ($realtime - headers_off_at < shortest_break)
          shortest_break = $realtime - headers_off_at;
      end
      last_header = headers;
    end
    headers_before = headers;
  end

  int    ring_alone = 0;
  int    request_errors = 0;
  int    parked_idle = 0;
  int    parked_measuring = 0;
  int    parked_fault = 0;
  string request_detail = "";

  always @(posedge clk) begin : request_watch
    logic enabled;
    enabled = enable && rst_n;
    #1;
    if (ring_en === 1'b1 && !(sel_vdd1 ^ sel_cal))
      ring_alone++;
    if (!enabled || cal_done || cal_error || sel_vdd1) begin
      if (!enabled)
        parked_idle++;
      else if (sel_vdd1)
        parked_measuring++;
      else if (cal_error)
        parked_fault++;
      if (cal_req !== 2'd0) begin
        if (request_errors == 0)
          request_detail = $sformatf(", first cal_req %0d at %.3f us with enable %b, cal_done %b, cal_error %b, sel_vdd1 %b",
                                     cal_req, $realtime / 1.0e6, enabled, cal_done, cal_error, sel_vdd1);
        request_errors++;
      end
    end
  end

  // ---------------------------------------------------------------------------
  //  Readings against the interpolation formula
  // ---------------------------------------------------------------------------

  int    readings = 0;
  int    read_windows = 0;
  int    formula_misses = 0;
  real   worst_formula = 0.0;
  string formula_detail = "";

  function automatic real formula_lsb(input real counted, input real window);
    real c1;
    real c2;
    real c3;
    real scaled;
    real millivolts;
    c1 = dut.cal_count_1;
    c2 = dut.cal_count_2;
    c3 = dut.cal_count_3;
    scaled = counted * real'(dut.cal_length) / window;
    if (scaled < c2)
      millivolts = 1620.0 + (scaled - c1) * 180.0 / (c2 - c1);
    else
      millivolts = 1800.0 + (scaled - c2) * 180.0 / (c3 - c2);
    if (millivolts < 0.0)
      return 0.0;
    return (millivolts * 8.0 > 32767.0) ? 32767.0 : millivolts * 8.0;
  endfunction

  function automatic real counted_length();
    return (dut.count_length > 13'd1) ? dut.count_length : 1.0;
  endfunction

  always @(posedge clk) begin : reading_watch
    real error;
    #1;
    if (dut.window_done === 1'b1 && dut.measuring)
      read_windows++;
    if (reading_valid === 1'b1) begin
      readings++;
      error = magnitude(reading - formula_lsb(count, counted_length()));
      if (error > worst_formula)
        worst_formula = error;
      if (error > 2.0) begin
        if (formula_misses == 0)
          formula_detail = $sformatf(", first %0d at %.3f us, formula %.2f LSB from count %0d",
                                     reading, $realtime / 1.0e6, formula_lsb(count, counted_length()), count);
        formula_misses++;
      end
    end
  end

  // ---------------------------------------------------------------------------
  //  Steps
  // ---------------------------------------------------------------------------

  realtime released;
  realtime finished;
  real     millivolts;

  // Reset with enable held high
  task automatic restart(input real volts);
    rst_n       = 1'b0;
    enable      = 1'b1;
    recalibrate = 1'b0;
    vdd1        = volts;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    released = $realtime;
  endtask

  task automatic wait_calibration;
    fork : calibration
      wait (cal_done || cal_error);
      #60_000_000;
    join_any
    disable calibration;
    finished = $realtime;
  endtask

  // millivolts is -1 when no reading comes within 14 us, three 4 us windows
  // and 2 us.
  task automatic take_reading;
    fork : strobe
      @(posedge reading_valid);
      #14_000_000;
    join_any
    disable strobe;
    #1;
    millivolts = (reading_valid === 1'b1) ? reading / 8.0 : -1.0;
  endtask

  // The supply moves just after a reading, so the next window holds the
  // change and its reading is skipped.
  task automatic apply(input real volts);
    take_reading();
    #1000 vdd1 = volts;
    take_reading();
  endtask

  // Worst error of n readings of the applied supply; a missing one counts 1 V
  task automatic read_error(input int n, inout real worst);
    real error;
    repeat (n) begin
      take_reading();
      error = (millivolts < 0.0) ? 1000.0 : magnitude(millivolts - vdd1 * 1000.0);
      if (error > worst)
        worst = error;
    end
  endtask

  task automatic wait_request(input logic [1:0] level);
    fork : request
      wait (cal_req == level);
      #30_000_000;
    join_any
    disable request;
  endtask

  // Secant search on VDD1 until PA's ring period equals target. The model
  // takes the supply at each half period, so 20 ns after a step holds whole
  // periods at the new supply.
  task automatic match_period(input realtime target, input real start);
    real volts [2];
    real error [2];
    real next;
    volts[0] = start;
    volts[1] = start + 0.002;
    for (int k = 0; k < 2; k++) begin
      vdd1 = volts[k];
      #20_000 error[k] = period - target;
    end
    repeat (10) begin
      if (error[1] == error[0])
        break;
      next     = volts[1] - error[1] * (volts[1] - volts[0]) / (error[1] - error[0]);
      volts[0] = volts[1];
      error[0] = error[1];
      volts[1] = next;
      vdd1     = next;
      #20_000 error[1] = period - target;
    end
  endtask

  // A read_window below the minimum must count windows of the minimum
  // length. Each reading is held to the formula for the window counted, and
  // to 1.70 V within 8 mV plus one count of that window.
  localparam int READ_WINDOW_MIN = 17;

  task automatic short_read_window(input logic [12:0] setting, input string name);
    real error;
    real worst_error;
    real worst_lsb;
    real count_mv;
    int  absent;
    int  other_lengths;

    apply(1.70);
    @(negedge clk) read_window = setting;
    take_reading();
    take_reading();

    worst_error   = 0.0;
    worst_lsb     = 0.0;
    absent        = 0;
    other_lengths = 0;
    repeat (8) begin
      take_reading();
      if (millivolts < 0.0) begin
        absent++;
      end else begin
        error       = magnitude(millivolts - 1700.0);
        worst_error = (error > worst_error) ? error : worst_error;
        error       = magnitude(reading - formula_lsb(converted_count, converted_length));
        worst_lsb   = (error > worst_lsb) ? error : worst_lsb;
        if (converted_length != READ_WINDOW_MIN)
          other_lengths++;
      end
    end

    count_mv = 180.0 * dut.cal_length / (READ_WINDOW_MIN * real'(dut.cal_count_2 - dut.cal_count_1));
    $display("note  read_window %0d: %0d readings, windows of %0d cycles, worst error %.3f mV, one count %.3f mV",
             setting, 8 - absent, converted_length, worst_error, count_mv);
    check(absent == 0 && other_lengths == 0 && worst_error <= 8.0 + count_mv && worst_lsb <= 2.0, name,
          $sformatf("%0d of 8 readings missing, %0d from windows other than %0d cycles (last %0d), worst error %.3f mV against %.3f, worst %.2f LSB from the formula",
                    absent, other_lengths, READ_WINDOW_MIN, converted_length, worst_error, 8.0 + count_mv, worst_lsb));

    @(negedge clk) read_window = 13'd400;
  endtask

  function automatic bit outputs_idle();
    return sel_vdd1 === 1'b0 && sel_cal === 1'b0 && ring_en === 1'b0 && cal_req === 2'd0
           && cal_done === 1'b0 && cal_error === 1'b0 && reading_valid === 1'b0;
  endfunction

  // ---------------------------------------------------------------------------
  //  Runs
  // ---------------------------------------------------------------------------

  real     points [4] = '{1.65, 1.70, 1.90, 1.95};
  real     worst;
  real     worst_long;
  real     ratio;
  real     deviation;
  real     worst_ratio;
  real     worst_cal;
  real     mismatch [1:3];
  real     step_lsb;
  real     mean;
  real     spread;
  real     cal_us;
  int      counts [1:3];
  int      ratio_seen;
  int      missing;
  int      from_readings;
  int      from_windows;
  int      windows_seen [2];
  int      short_readings;
  int      low_count;
  int      high_count;
  int      low_code;
  int      high_code;
  int      after_death;
  int      error_at;
  int      highest;
  int      zeros;
  int      low_readings;
  int      low_reading;
  int      codes [16];
  bit      quiet;
  bit      below;
  string   detail;
  bit      restarted;
  bit      early;
  int      stall_readings;
  int      stall_code;
  int      dones;
  int      tail;
  bit      raised;
  bit      in_fault;
  int      missed;
  logic [3:0] forced_state;

  initial begin
    // Idle until enable
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (100) @(posedge clk);
    #1;
    check(outputs_idle() && readings == 0, "idle_until_enable",
          $sformatf("sel_vdd1 %b, sel_cal %b, ring_en %b, cal_req %0d, cal_done %b",
                    sel_vdd1, sel_cal, ring_en, cal_req, cal_done));

    // Calibration time
    restart(1.80);
    wait_calibration();
    cal_us = (finished - released) / 1.0e6;
    counts = '{dut.cal_count_1, dut.cal_count_2, dut.cal_count_3};
    $display("note  calibration took %.3f us from reset release, counts %0d %0d %0d",
             cal_us, counts[1], counts[2], counts[3]);
    check(cal_done && !cal_error && cal_us < 28.0, "calibration_time",
          $sformatf("%.3f us from reset release against 28 us, cal_done %b, cal_error %b",
                    cal_us, cal_done, cal_error));

    // C_k against its window, and C_k * Wr / Wc against N through PA
    // tuned to the same ring period
    worst_ratio = 0.0;
    worst_cal   = 0.0;
    ratio_seen  = 0;
    for (int level = 1; level <= 3; level++) begin
      ratio = magnitude(counts[level] - cal_window * 10_000.0 / period_at[level]);
      worst_cal = (ratio > worst_cal) ? ratio : worst_cal;
      take_reading();
      match_period(period_at[level], 1.44 + 0.18 * level);
      mismatch[level] = period - period_at[level];
      take_reading();
      repeat (4) begin
        take_reading();
        if (millivolts >= 0.0) begin
          ratio = magnitude(real'(counts[level]) * dut.count_length / dut.cal_length - count);
          worst_ratio = (ratio > worst_ratio) ? ratio : worst_ratio;
          ratio_seen++;
        end
      end
    end
    $display("note  calibration counts within %.3f of their windows, reads within %.3f of C_k Wr / Wc",
             worst_cal, worst_ratio);
    $display("note  PA period matched to PB within %.0f, %.0f and %.0f fs",
             magnitude(mismatch[1]) * 1000.0, magnitude(mismatch[2]) * 1000.0, magnitude(mismatch[3]) * 1000.0);
    check(worst_cal <= 1.0 && ratio_seen == 12 && worst_ratio <= 1.0, "calibration_count_ratio",
          $sformatf("calibration counts within %.3f of the ring, %0d of 12 windows read, worst difference %.3f counts",
                    worst_cal, ratio_seen, worst_ratio));

    // Readings in 4 us windows
    worst = 0.0;
    foreach (points[k]) begin
      apply(points[k]);
      read_error(3, worst);
      $display("note  %.3f V reads %.3f mV", points[k], millivolts);
    end
    check(worst <= 8.0, "readings_within_8mv", $sformatf("worst error %.3f mV", worst));

    // Dither of a steady input
    apply(1.75);
    from_windows = read_windows;
    low_count  = 65536;
    high_count = 0;
    low_code   = 32768;
    high_code  = 0;
    missing    = 0;
    mean       = 0.0;
    foreach (codes[k]) begin
      take_reading();
      if (millivolts < 0.0)
        missing++;
      codes[k]   = reading;
      mean      += reading / 16.0;
      low_count  = (count < low_count) ? count : low_count;
      high_count = (count > high_count) ? count : high_count;
      low_code   = (reading < low_code) ? reading : low_code;
      high_code  = (reading > high_code) ? reading : high_code;
    end
    windows_seen[0] = read_windows - from_windows;
    spread = 0.0;
    foreach (codes[k])
      spread += (codes[k] - mean) * (codes[k] - mean) / 16.0;
    step_lsb = 1440.0 * dut.cal_length / (dut.count_length * real'(dut.cal_count_2 - dut.cal_count_1));
    $display("note  1.750 V over 16 readings: counts %0d to %0d, codes %0d to %0d, %.3f mV rms",
             low_count, high_count, low_code, high_code, $sqrt(spread) / 8.0);
    check(missing == 0 && high_count - low_count <= 1 && high_code - low_code <= step_lsb + 1.0,
          "reading_dither",
          $sformatf("counts %0d to %0d, codes %0d to %0d, one count is %.1f codes",
                    low_count, high_count, low_code, high_code, step_lsb));

    // Counter wrap at the top of the range
    vdd1 = 1.98;
    begin : top_wrap
      int previous;
      previous = wraps;
      fork : next_wrap
        wait (wraps > previous);
        #200_000_000;
      join_any
      disable next_wrap;
      $display("note  counter wrapped at 1.98 V, %.1f us after cal_done", ($realtime - finished) / 1.0e6);
    end

    // Read window 400 to 50 at 1.70 V
    apply(1.70);
    @(negedge clk) read_window = 13'd50;
    short_readings = 0;
    worst      = 0.0;
    worst_long = 0.0;
    missing    = 0;
    repeat (30) begin
      take_reading();
      deviation = magnitude(millivolts - 1700.0);
      if (millivolts < 0.0) begin
        missing++;
      end else if (dut.count_length == 13'd50) begin
        short_readings++;
        worst = (deviation > worst) ? deviation : worst;
      end else begin
        worst_long = (deviation > worst_long) ? deviation : worst_long;
      end
    end
    from_windows = read_windows;
    repeat (20) take_reading();
    windows_seen[1] = read_windows - from_windows;
    $display("note  0.5 us windows at 1.70 V: %0d readings, worst error %.3f mV", short_readings, worst);
    check(missing == 0 && short_readings >= 25 && worst <= 45.0 && worst_long <= 8.0 && cal_done && !cal_error,
          "read_window_change",
          $sformatf("%0d readings at 50 cycles, worst %.3f mV, worst at 400 cycles %.3f mV, %0d missing, cal_done %b",
                    short_readings, worst, worst_long, missing, cal_done));
    check(windows_seen[0] == 16 && windows_seen[1] == 20, "one_reading_per_window",
          $sformatf("%0d windows for 16 readings at 400 cycles, %0d for 20 at 50 cycles",
                    windows_seen[0], windows_seen[1]));
    @(negedge clk) read_window = 13'd400;

    // Read windows below the minimum
    short_read_window(13'd0, "read_window_0_clamped");
    short_read_window(13'd1, "read_window_1_clamped");
    short_read_window(13'd2, "read_window_2_clamped");

    // Recalibrate at 1.90 V
    apply(1.90);
    @(negedge clk) recalibrate = 1'b1;
    @(negedge clk) recalibrate = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    restarted     = !cal_done && !sel_vdd1 && cal_req == 2'd1;
    from_readings = readings;
    wait_calibration();
    early = readings != from_readings;
    worst = 0.0;
    read_error(3, worst);
    check(restarted && cal_done && !cal_error && !early && worst <= 8.0, "recalibrate",
          $sformatf("restarted %b, cal_done %b, cal_error %b, early reading %b, worst error %.3f mV",
                    restarted, cal_done, cal_error, early, worst));

    // Reset during measurement at 1.65 V
    apply(1.65);
    #1_300_000 rst_n = 1'b0;
    #1;
    quiet = outputs_idle();
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    from_readings = readings;
    wait_calibration();
    early = readings != from_readings;
    worst = 0.0;
    read_error(3, worst);
    check(quiet && cal_done && !cal_error && !early && worst <= 8.0, "reset_in_measurement",
          $sformatf("outputs idle in reset %b, cal_done %b, early reading %b, worst error %.3f mV",
                    quiet, cal_done, early, worst));

    // Enable dropped in measurement, then in calibration
    apply(1.70);
    #1_700_000;
    @(negedge clk) enable = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    quiet = outputs_idle();
    from_readings = readings;
    repeat (200) @(posedge clk);
    #1;
    quiet = quiet && outputs_idle() && readings == from_readings;
    @(negedge clk) enable = 1'b1;
    wait_request(2'd2);
    #3_000_000;
    @(negedge clk) enable = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    quiet = quiet && outputs_idle();
    repeat (100) @(posedge clk);
    @(negedge clk) enable = 1'b1;
    wait_calibration();
    worst = 0.0;
    read_error(3, worst);
    check(quiet && cal_done && !cal_error && worst <= 8.0, "enable_dropped",
          $sformatf("outputs idle while disabled %b, cal_done %b, cal_error %b, worst error %.3f mV",
                    quiet, cal_done, cal_error, worst));

    // Stuck calibration source, then a creeping one
    quiet = 1'b1;
    detail = "";
    for (int mode = 1; mode <= 2; mode++) begin
      stuck = mode;
      restart(1.80);
      from_readings = readings;
      wait_calibration();
      repeat (2000) @(posedge clk);
      #1;
      $display("note  stuck source %0d counts %0d %0d %0d", mode, dut.cal_count_1, dut.cal_count_2, dut.cal_count_3);
      if (!(cal_error && !cal_done && readings == from_readings && !ring_en && !sel_cal && !sel_vdd1)) begin
        if (!quiet)
          detail = {detail, ", "};
        quiet  = 1'b0;
        detail = {detail, $sformatf("source %0d gave cal_error %b, cal_done %b, %0d readings, ring_en %b",
                                    mode, cal_error, cal_done, readings - from_readings, ring_en)};
      end
    end
    check(quiet, "stuck_source", detail);
    stuck = 2'd0;

    // Ring dead from reset
    force ring_clk = 1'b0;
    restart(1.80);
    from_readings = readings;
    wait_calibration();
    repeat (1000) @(posedge clk);
    #1;
    check(cal_error && !cal_done && readings == from_readings, "dead_ring_from_reset",
          $sformatf("cal_error %b, cal_done %b, %0d readings", cal_error, cal_done, readings - from_readings));
    release ring_clk;

    // Ring dies in the 1.80 V calibration window
    restart(1.80);
    from_readings = readings;
    wait_request(2'd2);
    #3_000_000 force ring_clk = 1'b0;
    wait_calibration();
    repeat (1000) @(posedge clk);
    #1;
    check(cal_error && !cal_done && readings == from_readings, "ring_dies_in_calibration",
          $sformatf("cal_error %b, cal_done %b, %0d readings", cal_error, cal_done, readings - from_readings));
    release ring_clk;

    // Ring held still for 1 us, 3 us into the 1.80 V calibration window. The
    // short C2 still rises by more than C_k/25 on both sides, so only the
    // stall can stop the calibration.
    restart(1.80);
    from_readings = readings;
    wait_request(2'd2);
    #3_000_000 force ring_clk = 1'b0;
    #1_000_000 release ring_clk;
    wait_calibration();
    repeat (1000) @(posedge clk);
    #1;
    $display("note  ring held still 1 us in the 1.80 V calibration window: counts %0d %0d %0d",
             dut.cal_count_1, dut.cal_count_2, dut.cal_count_3);
    in_fault = cal_error === 1'b1 && cal_done === 1'b0 && sel_vdd1 === 1'b0 && sel_cal === 1'b0
               && ring_en === 1'b0;
    check(in_fault && readings == from_readings, "ring_stall_in_calibration",
          $sformatf("cal_error %b, cal_done %b, %0d readings, sel_cal %b, sel_vdd1 %b, ring_en %b",
                    cal_error, cal_done, readings - from_readings, sel_cal, sel_vdd1, ring_en));

    // Ring dead from cal_done: every read window counts zero, including the
    // first one after the header change, which is discarded.
    restart(1.80);
    wait_calibration();
    force ring_clk = 1'b0;
    from_readings = readings;
    error_at      = -1;
    for (int cycle = 0; cycle < 2 * read_window; cycle++) begin
      @(posedge clk);
      #1;
      if (cal_error && error_at < 0)
        error_at = cycle;
    end
    check(cal_done && error_at >= 0 && readings == from_readings, "dead_ring_at_cal_done",
          $sformatf("cal_error first at cycle %0d of %0d after cal_done, %0d readings",
                    error_at, 2 * read_window, readings - from_readings));
    release ring_clk;

    // Ring dies in measurement at 1.70 V, then restarts
    restart(1.70);
    wait_calibration();
    take_reading();
    take_reading();
    #1_700_000 force ring_clk = 1'b0;
    after_death = 0;
    highest     = 0;
    repeat (2000) begin
      @(posedge clk);
      #1;
      if (reading_valid) begin
        after_death++;
        highest = (reading > highest) ? reading : highest;
      end
    end
    $display("note  dead ring in measurement: %0d readings after it stopped, highest %.3f mV",
             after_death, highest / 8.0);
    check(cal_error && after_death == 0, "ring_dies_in_measurement",
          $sformatf("cal_error %b, %0d readings after the ring stopped, highest %.3f mV",
                    cal_error, after_death, highest / 8.0));
    release ring_clk;
    take_reading();
    check(millivolts >= 0.0 && magnitude(millivolts - 1700.0) <= 8.0 && !cal_error,
          "readings_resume_after_ring_restart",
          $sformatf("first reading %.3f mV, cal_error %b", millivolts, cal_error));

    // Ring held still for 1 us, 1.5 us into a 4 us read window at 1.80 V.
    // Neither that window nor the next may give a reading. Both waits are
    // bounded, because a sequencer left in FAULT runs no windows.
    apply(1.80);
    fork : window_end
      @(posedge dut.window_done);
      #10_000_000;
    join_any
    disable window_end;
    #1_500_000 force ring_clk = 1'b0;
    stall_readings = 0;
    stall_code     = 0;
    raised         = 1'b0;
    dones          = 0;
    tail           = 0;
    for (int k = 0; tail < 30 && k < 2000; k++) begin
      @(posedge clk);
      #1;
      if (k == 99)
        release ring_clk;
      if (dut.window_done)
        dones++;
      if (dones >= 2)
        tail++;
      if (reading_valid) begin
        if (stall_readings == 0)
          stall_code = reading;
        stall_readings++;
      end
      raised = raised || cal_error;
    end
    worst = 0.0;
    read_error(3, worst);
    $display("note  ring held still 1 us in a read window: %0d readings from it and the next, then %.3f mV",
             stall_readings, millivolts);
    check(stall_readings == 0 && raised && worst <= 8.0 && !cal_error, "ring_stall_in_window",
          $sformatf("%0d readings from the stalled window and the next, first %.3f mV, cal_error raised %b, worst error of the next 3 readings %.3f mV, cal_error after them %b",
                    stall_readings, stall_code / 8.0, raised, worst, cal_error));

    // Unused sequencer state codes in measurement, each deposited and then
    // left to the logic. Icarus takes an enumerated variable a bit at a time.
    missed = 0;
    detail = "";
    for (int code = 9; code < 16; code++) begin
      take_reading();
      from_readings = readings;
      forced_state  = code;
      @(negedge clk);
      force dut.sequencer.state[0] = forced_state[0];
      force dut.sequencer.state[1] = forced_state[1];
      force dut.sequencer.state[2] = forced_state[2];
      force dut.sequencer.state[3] = forced_state[3];
      release dut.sequencer.state[0];
      release dut.sequencer.state[1];
      release dut.sequencer.state[2];
      release dut.sequencer.state[3];
      repeat (2) @(posedge clk);
      #1;
      in_fault = cal_error === 1'b1 && cal_done === 1'b0 && sel_vdd1 === 1'b0 && sel_cal === 1'b0
                 && ring_en === 1'b0;
      if (!in_fault && missed == 0)
        detail = $sformatf(", first code %0d with cal_error %b, cal_done %b, sel_vdd1 %b, sel_cal %b, ring_en %b after two cycles",
                           code, cal_error, cal_done, sel_vdd1, sel_cal, ring_en);
      repeat (100) @(posedge clk);
      #1;
      in_fault = in_fault && cal_error === 1'b1 && cal_done === 1'b0 && sel_vdd1 === 1'b0
                 && sel_cal === 1'b0 && ring_en === 1'b0 && readings == from_readings;
      if (!in_fault)
        missed++;
      @(negedge clk) recalibrate = 1'b1;
      @(negedge clk) recalibrate = 1'b0;
      wait_calibration();
    end
    check(missed == 0, "unused_state_to_fault", $sformatf("%0d of 7 codes not held in FAULT%s", missed, detail));

    // Clamp at zero: the model far below the range, then the stand-in
    apply(0.90);
    highest = 0;
    low_readings = 0;
    repeat (3) begin
      take_reading();
      if (millivolts >= 0.0) begin
        low_readings++;
        highest = (reading > highest) ? reading : highest;
      end
    end
    $display("note  0.90 V gives %0d readings, highest %.3f mV", low_readings, highest / 8.0);
    below       = highest < 1620 * 8;
    low_reading = highest;
    rst_n    = 1'b0;
    stand_in = 1'b1;
    force ring_clk = stand_in_clk;
    restart(1.80);
    wait_calibration();
    $display("note  stand-in counts %0d %0d %0d", dut.cal_count_1, dut.cal_count_2, dut.cal_count_3);
    zeros   = 0;
    highest = 0;
    repeat (4) begin
      take_reading();
      if (millivolts == 0.0)
        zeros++;
      highest = (reading > highest) ? reading : highest;
    end
    check(below && cal_done && zeros == 4 && !cal_error, "clamp_at_zero",
          $sformatf("highest code at 0.90 V %0d, %0d of 4 stand-in readings at zero, highest code %0d, cal_error %b",
                    low_reading, zeros, highest, cal_error));
    release ring_clk;
    stand_in = 1'b0;
    rst_n    = 1'b0;
    enable   = 1'b0;
    repeat (4) @(posedge clk);

    // Watchers over every run
    $display("note  %0d ring edges watched, %0d wraps, %0d carries into the top nibble",
             gray_edges, wraps, top_carries);
    check(gray_errors == 0 && wraps > 0 && top_carries >= 4, "gray_one_bit_per_edge",
          $sformatf("%0d bad edges%s, %0d wraps, %0d top carries", gray_errors, gray_detail, wraps, top_carries));

    $display("note  %0d window counts checked (%0d in calibration), %0d exact",
             window_checks, calibration_windows, window_exact);
    check(window_misses == 0 && window_checks >= 150 && calibration_windows >= 20, "window_counts_match_ring",
          $sformatf("%0d of %0d windows off by more than one%s, %0d in calibration",
                    window_misses, window_checks, window_detail, calibration_windows));

    check(request_errors == 0 && parked_idle > 0 && parked_measuring > 0 && parked_fault > 0, "cal_req_parked",
          $sformatf("%0d cycles requesting%s, cycles watched idle %0d, measuring %0d, after a fault %0d",
                    request_errors, request_detail, parked_idle, parked_measuring, parked_fault));

    check(both_on == 0, "headers_never_both_on", $sformatf("%0d times both on", both_on));

    $display("note  header changes %0d to PA and %0d to PB, shortest break %.1f ns",
             changes_to_pa, changes_to_pb, shortest_break / 1000.0);
    check(direct_swaps == 0 && changes_to_pa > 0 && changes_to_pb > 0 && shortest_break >= BREAK_MIN,
          "header_change_break",
          $sformatf("%0d direct swaps, %0d changes to PA, %0d to PB, shortest break %.1f ns",
                    direct_swaps, changes_to_pa, changes_to_pb, shortest_break / 1000.0));

    check(ring_alone == 0, "ring_en_with_one_header", $sformatf("%0d cycles", ring_alone));

    $display("note  %0d readings against the formula, worst %.2f LSB", readings, worst_formula);
    check(formula_misses == 0 && readings >= 100, "reading_matches_formula",
          $sformatf("%0d of %0d readings over 2 LSB%s", formula_misses, readings, formula_detail));

    $display("failures = %0d", failures);
    $finish(0);
  end

  // Ends the run without a figure if a step hangs
  initial begin
    #20.0e9;
    $display("watchdog stopped the bench at 20 ms");
    $finish(0);
  end

endmodule

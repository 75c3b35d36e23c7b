// ============================================================================
//  guasm_model_tb.sv
//  Logic against the ring model: readings for the model bench
// ============================================================================

`timescale 1ps/1fs

`ifndef GUASM_FIT
`define GUASM_FIT
`endif

module guasm_model_tb;

  // ---------------------------------------------------------------------------
  //  Monitor around the model
  // ---------------------------------------------------------------------------

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        recalibrate = 1'b0;
  logic [12:0] cal_window = 13'd800;
  logic [12:0] read_window = 13'd400;
  logic [9:0]  settle = 10'd50;
  logic        ring_clk;
  logic        sel_vdd1, sel_cal, ring_en, cal_done, cal_error, reading_valid;
  logic [1:0]  cal_req;
  logic [14:0] reading;
  logic [15:0] count;

  real vdd1 = 1.80;
  real vcal_level = 1.80;
  real vss1 = 0.0;
  real temp = 27.0;
  real idle = 1.80;

  guasm_logic dut (.*);

  guasm_ring_model `GUASM_FIT ring (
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

  // ---------------------------------------------------------------------------
  //  Calibration source
  // ---------------------------------------------------------------------------

  // An ideal level with 20 ns edges, parked at 1.80 V when cal_req is 0
  function automatic real requested(input logic [1:0] code);
    case (code)
      2'd1:    return 1.62;
      2'd3:    return 1.98;
      default: return 1.80;
    endcase
  endfunction

  // The level slews 9 mV a nanosecond toward the request, a 20 ns edge for
  // each 180 mV step, and follows a request that changes during an edge.
  always #1000 begin : source
    real target;
    target = requested(cal_req);
    if (vcal_level < target - 0.009)
      vcal_level = vcal_level + 0.009;
    else if (vcal_level > target + 0.009)
      vcal_level = vcal_level - 0.009;
    else if (vcal_level != target)
      vcal_level = target;
  end

  // ---------------------------------------------------------------------------
  //  Steps
  // ---------------------------------------------------------------------------

  realtime released;

  task automatic calibrate(output real microseconds);
    enable = 1'b0;
    rst_n  = 1'b0;
    vdd1   = idle;
    repeat (4) @(posedge clk);
    #1000 rst_n = 1'b1;
    released = $realtime;
    enable = 1'b1;
    fork : wait_calibration
      @(posedge cal_done);
      @(posedge cal_error);
      #60_000_000;
    join_any
    disable wait_calibration;
    microseconds = cal_done ? ($realtime - released) * 1e-6 : -1.0;
    if (!cal_done)
      $display("calibration failed cal_error=%0d", cal_error);
  endtask

  // The supply moves just after a reading, so the next window holds the
  // change and the one after it is the first clean one.
  task automatic read_at(input real volts, input int skip, output real millivolts);
    @(posedge reading_valid);
    #1000 vdd1 = volts;
    repeat (skip + 1) @(posedge reading_valid);
    millivolts = reading / 8.0;
  endtask

  task automatic wait_first_reading;
    fork : wait_reading
      @(posedge reading_valid);
      #20_000_000;
    join_any
    disable wait_reading;
  endtask

  // ---------------------------------------------------------------------------
  //  Runs
  // ---------------------------------------------------------------------------

  real reads[4] = '{1.65, 1.70, 1.90, 1.95};
  real microseconds;
  real millivolts;
  real corner_temp;
  real corner_vss1;
  real other_vss1;
  real from_volts;
  real to_volts;
  real phase;
  int  window;

  initial begin
    if (!$value$plusargs("idle=%f", idle)) idle = 1.80;
    if (!$value$plusargs("temp=%f", corner_temp)) corner_temp = 27.0;
    if (!$value$plusargs("vss1=%f", corner_vss1)) corner_vss1 = 0.0;
    if (!$value$plusargs("other_vss1=%f", other_vss1)) other_vss1 = 0.1;
    temp = corner_temp;
    vss1 = corner_vss1;

    // DC readings and calibration time
    if ($test$plusargs("dc")) begin
      calibrate(microseconds);
      $display("cal_time_us %.4f", microseconds);
      wait_first_reading();
      foreach (reads[k]) begin
        read_at(reads[k], 1, millivolts);
        $display("dc %.3f %.4f", reads[k], millivolts);
      end
    end

    // Calibration and reading at different VSS1
    if ($test$plusargs("cross")) begin
      for (int order = 0; order < 2; order++) begin
        vss1 = order ? other_vss1 : corner_vss1;
        calibrate(microseconds);
        vss1 = order ? corner_vss1 : other_vss1;
        wait_first_reading();
        foreach (reads[k]) begin
          read_at(reads[k], 1, millivolts);
          $display("cross %0d %.3f %.4f", order, reads[k], millivolts);
        end
      end
      vss1 = corner_vss1;
    end

    // Calibration at 27 C, readings over temperature
    if ($test$plusargs("drift")) begin
      temp = 27.0;
      calibrate(microseconds);
      wait_first_reading();
      foreach (reads[k]) begin
        temp = 27.0;
        read_at(reads[k], 1, millivolts);
        $display("drift %.3f 27 %.4f", reads[k], millivolts);
        temp = -40.0;
        read_at(reads[k], 1, millivolts);
        $display("drift %.3f -40 %.4f", reads[k], millivolts);
        temp = 105.0;
        read_at(reads[k], 1, millivolts);
        $display("drift %.3f 105 %.4f", reads[k], millivolts);
      end
      temp = corner_temp;
    end

    // Droop: a step with a 5 ns edge at several phases of a read window
    if ($value$plusargs("droop=%d", window)) begin
      if (!$value$plusargs("from=%f", from_volts)) from_volts = 1.80;
      if (!$value$plusargs("to=%f", to_volts)) to_volts = from_volts - 0.1;
      read_window = window[12:0];
      idle = from_volts;
      calibrate(microseconds);
      wait_first_reading();
      for (int slot = 0; slot < 8; slot++) begin
        phase = slot / 8.0;
        vdd1 = from_volts;
        repeat (3) @(posedge reading_valid);
        @(posedge dut.window_done);
        #(phase * window * 10_000.0);
        for (int k = 1; k <= 10; k++) #500 vdd1 = from_volts + (to_volts - from_volts) * k / 10.0;
        @(posedge dut.window_done);
        @(posedge dut.window_done);
        @(posedge reading_valid);
        $display("droop %0d %.3f %.3f %.4f", window, phase, to_volts, reading / 8.0);
      end
    end

    // Readings from 1.62 to 1.98 V in 10 mV steps
    if ($test$plusargs("sweep")) begin
      calibrate(microseconds);
      wait_first_reading();
      for (int step = 0; step <= 36; step++) begin
        read_at(1.62 + 0.01 * step, 1, millivolts);
        $display("sweep %.3f %.4f", 1.62 + 0.01 * step, millivolts);
      end
    end

    // Every reading around one droop step, 500 ns windows
    if ($test$plusargs("trace")) begin
      if (!$value$plusargs("from=%f", from_volts)) from_volts = 1.80;
      if (!$value$plusargs("to=%f", to_volts)) to_volts = from_volts - 0.1;
      read_window = 13'd50;
      idle = from_volts;
      calibrate(microseconds);
      wait_first_reading();
      fork
        begin
          repeat (3) @(posedge dut.window_done);
          #(0.4 * 50 * 10_000.0);
          $display("step %.4f %.3f %.3f", $realtime * 1e-6, from_volts, to_volts);
          for (int k = 1; k <= 10; k++) #500 vdd1 = from_volts + (to_volts - from_volts) * k / 10.0;
        end
        begin
          repeat (12) begin
            @(posedge reading_valid);
            $display("trace %.4f %.4f", $realtime * 1e-6, reading / 8.0);
          end
        end
      join
    end

    $display("done");
    $finish;
  end

endmodule

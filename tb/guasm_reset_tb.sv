// ============================================================================
//  guasm_reset_tb.sv
//  Reset test of the logic, unknown outputs counted
// ============================================================================

`timescale 1ns/1ps
module guasm_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        ring_clk = 1'b0;
  logic        enable = 1'b0;
  logic        recalibrate = 1'b0;
  logic [12:0] cal_window = 13'd200;
  logic [12:0] read_window = 13'd50;
  logic [9:0]  settle = 10'd20;
  logic        sel_vdd1, sel_cal, ring_en, cal_done, cal_error, reading_valid;
  logic [1:0]  cal_req;
  logic [14:0] reading;
  logic [15:0] count;

  guasm_logic dut (.*);

  // ---------------------------------------------------------------------------
  //  Clocks
  // ---------------------------------------------------------------------------

  // The ring runs through reset and whatever the controls hold. Its rate
  // follows the calibration level so that calibration passes its check and
  // readings are made.
  real ring_mhz;

  always #5 clk = ~clk;

  initial forever begin
    if (sel_cal === 1'b1 && cal_req === 2'd1)
      ring_mhz = 360.0;
    else if (sel_cal === 1'b1 && cal_req === 2'd3)
      ring_mhz = 440.0;
    else if (sel_vdd1 === 1'b1)
      ring_mhz = 390.0;
    else
      ring_mhz = 400.0;
    #(500.0 / ring_mhz) ring_clk = ~ring_clk;
  end

  // ---------------------------------------------------------------------------
  //  Unknown output bits
  // ---------------------------------------------------------------------------

  localparam int OUTPUT_BITS = 39;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_mask;
  logic                   counting = 1'b0;
  int                     edges;
  int                     readings;
  int                     unknown_total = 0;

  assign outputs = {sel_vdd1, sel_cal, ring_en, cal_req, cal_done, cal_error,
                    reading, reading_valid, count};

  function automatic string output_name(input int bit_index);
    if (bit_index >= 38) return "sel_vdd1";
    if (bit_index >= 37) return "sel_cal";
    if (bit_index >= 36) return "ring_en";
    if (bit_index >= 34) return $sformatf("cal_req[%0d]", bit_index - 34);
    if (bit_index >= 33) return "cal_done";
    if (bit_index >= 32) return "cal_error";
    if (bit_index >= 17) return $sformatf("reading[%0d]", bit_index - 17);
    if (bit_index >= 16) return "reading_valid";
    return $sformatf("count[%0d]", bit_index);
  endfunction

  always @(posedge clk) begin
    if (counting) begin
      edges++;
      if (reading_valid === 1'b1)
        readings++;
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown_mask[i]) begin
          unknown_mask[i] = 1'b1;
          $display("unknown %s at %t", output_name(i), $realtime);
        end
    end
  end

  // ---------------------------------------------------------------------------
  //  Register deposit
  // ---------------------------------------------------------------------------

  // Icarus has no $deposit, so each register is forced and released at once.
  // A released variable keeps the forced value until its own process writes
  // it again. Enumerated states are forced a bit at a time, because Icarus
  // refuses a vector for them without a cast.
  typedef enum int {UNKNOWN, PATTERN, INVERTED} deposit_t;

  deposit_t    deposit_mode;
  logic [63:0] deposit_value;

  function automatic logic [63:0] garbage(input int index);
    logic [31:0] high;
    logic [31:0] low;
    logic [63:0] value;
    high  = 32'h9E37_79B9 * (index + 1);
    low   = 32'h7F4A_7C15 ^ (32'h0100_0193 * index);
    value = {high, low};
    case (deposit_mode)
      UNKNOWN:  return 'x;
      INVERTED: return ~value;
      default:  return value;
    endcase
  endfunction

`define DEPOSIT(target, index) \
  deposit_value = garbage(index); \
  force target = deposit_value; \
  release target;

`define DEPOSIT_BIT(target, index, bit_index) \
  deposit_value = garbage(index); \
  force target[bit_index] = deposit_value[bit_index]; \
  release target[bit_index];

  task automatic deposit_registers(input deposit_t mode);
    deposit_mode = mode;

    // reset_sync[1] and counter_clear are asynchronous resets. Known values
    // leave them inactive, because an asserted one would clear the rest of
    // the deposit at once.
    deposit_value = garbage(0);
    if (mode != UNKNOWN)
      deposit_value[1] = 1'b1;
    force dut.reset_sync = deposit_value;
    release dut.reset_sync;

    `DEPOSIT(dut.ring_counter.binary, 1)
    `DEPOSIT(dut.ring_counter.carry, 2)
    `DEPOSIT(dut.ring_counter.gray, 3)
    `DEPOSIT(dut.ring_counter.pair, 80)
    `DEPOSIT(dut.ring_counter.three, 86)
    `DEPOSIT(dut.ring_counter.ten, 87)
    `DEPOSIT(dut.ring_counter.one, 88)
    `DEPOSIT(dut.ring_counter.low_e, 81)
    `DEPOSIT(dut.ring_counter.full, 82)

    `DEPOSIT(dut.count_window.gray_meta, 4)
    `DEPOSIT(dut.count_window.gray_sync, 5)
    `DEPOSIT(dut.count_window.sample, 6)
    `DEPOSIT(dut.count_window.still, 83)
    `DEPOSIT(dut.count_window.base, 7)
    `DEPOSIT(dut.count_window.remaining, 8)
    `DEPOSIT(dut.count_window.running, 9)
    `DEPOSIT(dut.count_window.done, 10)
    `DEPOSIT(dut.count_window.count, 11)
    `DEPOSIT(dut.count_window.count_length, 12)
    `DEPOSIT(dut.count_window.window_length, 13)
    `DEPOSIT(dut.count_window.still_seen, 84)
    `DEPOSIT(dut.count_window.stalled, 85)

    `DEPOSIT_BIT(dut.sequencer.state, 14, 0)
    `DEPOSIT_BIT(dut.sequencer.state, 14, 1)
    `DEPOSIT_BIT(dut.sequencer.state, 14, 2)
    `DEPOSIT_BIT(dut.sequencer.state, 14, 3)
    `DEPOSIT(dut.sequencer.timer, 15)
    `DEPOSIT(dut.sequencer.level, 16)
    `DEPOSIT(dut.sequencer.recalibrate_last, 17)
    `DEPOSIT(dut.sequencer.discard, 18)
    `DEPOSIT(dut.sequencer.cal_done, 19)
    `DEPOSIT(dut.sequencer.cal_error, 20)
    deposit_value = garbage(21);
    if (mode != UNKNOWN)
      deposit_value[0] = 1'b0;
    force dut.sequencer.counter_clear = deposit_value;
    release dut.sequencer.counter_clear;
    `DEPOSIT(dut.sequencer.sel_cal, 22)
    `DEPOSIT(dut.sequencer.sel_vdd1, 23)
    `DEPOSIT(dut.sequencer.ring_en, 24)
    `DEPOSIT(dut.sequencer.cal_req, 25)
    `DEPOSIT(dut.sequencer.cal_length, 26)
    `DEPOSIT(dut.sequencer.cal_count_1, 27)
    `DEPOSIT(dut.sequencer.cal_count_2, 28)
    `DEPOSIT(dut.sequencer.cal_count_3, 29)
    `DEPOSIT(dut.sequencer.settle_cycles, 30)

    `DEPOSIT_BIT(dut.converter.state, 40, 0)
    `DEPOSIT_BIT(dut.converter.state, 40, 1)
    `DEPOSIT_BIT(dut.converter.state, 40, 2)
    `DEPOSIT(dut.converter.job, 41)
    `DEPOSIT(dut.converter.step, 42)
    `DEPOSIT(dut.converter.solved, 43)
    `DEPOSIT(dut.converter.length_stale, 44)
    `DEPOSIT(dut.converter.ratio_length, 46)
    `DEPOSIT(dut.converter.remainder, 45)
    `DEPOSIT(dut.converter.divisor_held, 47)
    `DEPOSIT(dut.converter.multiplier, 48)
    `DEPOSIT(dut.converter.slope_1, 49)
    `DEPOSIT(dut.converter.slope_2, 50)
    `DEPOSIT(dut.converter.offset_1, 51)
    `DEPOSIT(dut.converter.offset_2, 52)
    `DEPOSIT(dut.converter.sum_1, 55)
    `DEPOSIT(dut.converter.sum_2, 56)
    `DEPOSIT(dut.converter.carry_1, 57)
    `DEPOSIT(dut.converter.carry_2, 58)
    `DEPOSIT(dut.converter.reading, 59)
    `DEPOSIT(dut.converter.reading_valid, 60)
  endtask

`undef DEPOSIT
`undef DEPOSIT_BIT

  // Run with +deposit_check, the bench deposits the pattern at time zero,
  // while every variable is still unknown, and dumps the whole design. The
  // runner fails if any variable is still unknown there, so a register left
  // out of the list above cannot pass unseen.
  task automatic deposit_check();
    #0.5 deposit_registers(PATTERN);
    $dumpfile("guasm_reset_snapshot.vcd");
    $dumpvars(0, dut);
    #0.001 $dumpoff;
    $display("deposit check finished");
    $finish;
  endtask

  // ---------------------------------------------------------------------------
  //  Passes
  // ---------------------------------------------------------------------------

  // Reset is asserted and released away from clk edges, with both clocks
  // running. Counting starts at the first clk edge after release.
  task automatic run_pass(input string name, input bit enable_at_reset);
    unknown_mask = '0;
    edges        = 0;
    readings     = 0;
    enable       = enable_at_reset;

    repeat (3) @(posedge clk);
    #2.3 rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #3.7 rst_n = 1'b1;
    counting = 1'b1;

    if (!enable_at_reset) begin
      repeat (300) @(posedge clk);
      #1 enable = 1'b1;
    end

    repeat (1200) @(posedge clk);
    #1 recalibrate = 1'b1;
    repeat (2) @(posedge clk);
    #1 recalibrate = 1'b0;
    repeat (1200) @(posedge clk);
    #1 enable = 1'b0;
    repeat (50) @(posedge clk);

    counting = 1'b0;
    #1;
    unknown_total += $countones(unknown_mask);
    $display("pass %s: %0d edges, %0d readings, %0d unknown output bits",
             name, edges, readings, $countones(unknown_mask));
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    if ($test$plusargs("deposit_check"))
      deposit_check();

    // Registers start unknown
    run_pass("power_up", 1'b0);

    #1.1 deposit_registers(UNKNOWN);
    run_pass("unknown_enabled", 1'b1);

    #1.3 deposit_registers(PATTERN);
    run_pass("pattern", 1'b0);

    #1.7 deposit_registers(INVERTED);
    run_pass("inverted_enabled", 1'b1);

    $display("unknown_outputs = %0d", unknown_total);
    $display("reset test finished");
    $finish;
  end

endmodule

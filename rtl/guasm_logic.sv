// ============================================================================
//  guasm_logic.sv
//  Supply monitor logic top level
// ============================================================================

module guasm_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ring_clk,
  input  logic        enable,
  input  logic        recalibrate,
  input  logic [12:0] cal_window,
  input  logic [12:0] read_window,
  input  logic [9:0]  settle,
  output logic        sel_vdd1,
  output logic        sel_cal,
  output logic        ring_en,
  output logic [1:0]  cal_req,
  output logic        cal_done,
  output logic        cal_error,
  output logic [14:0] reading,
  output logic        reading_valid,
  output logic [15:0] count
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic        counter_clear;
  logic [15:0] ring_gray;
  logic        window_start;
  logic        window_continuous;
  logic        window_cancel;
  logic [12:0] window_length;
  logic        window_done;
  logic        ring_moving;
  logic        ring_stalled;
  logic [12:0] count_length;
  logic [12:0] running_length;
  logic        measuring;
  logic        converter_active;
  logic        converter_upper;
  logic        converter_ready;
  logic        cal_bad;
  logic        convert;
  logic [15:0] cal_count_1;
  logic [15:0] cal_count_2;
  logic [15:0] cal_count_3;
  logic [12:0] cal_length;
  logic [12:0] read_length;
  logic [12:0] cal_window_used;
  logic [12:0] read_window_used;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Window minimums
  // A read window under 17 cycles can saturate a slope for counts that pass
  // the calibration check, or end before the converter's 16 cycles a
  // reading. A zero calibration window would count one cycle while the
  // converter takes zero. Settings below the minimum count the minimum.
  localparam logic [12:0] CAL_WINDOW_MIN  = 13'd1;
  localparam logic [12:0] READ_WINDOW_MIN = 13'd17;

  assign cal_window_used  = (cal_window < CAL_WINDOW_MIN) ? CAL_WINDOW_MIN : cal_window;
  assign read_window_used = (read_window < READ_WINDOW_MIN) ? READ_WINDOW_MIN : read_window;

  // Ring clock domain
  guasm_ring_counter ring_counter (
    .ring_clk (ring_clk),
    .clear    (counter_clear),
    .gray     (ring_gray)
  );

  guasm_count_window count_window (
    .clk           (clk),
    .rst_n         (reset_n),
    .ring_gray     (ring_gray),
    .start         (window_start),
    .continuous    (window_continuous),
    .cancel        (window_cancel),
    .length        (window_length),
    .done          (window_done),
    .count         (count),
    .count_length  (count_length),
    .window_length (running_length),
    .moving        (ring_moving),
    .stalled       (ring_stalled)
  );

  guasm_sequencer sequencer (
    .clk               (clk),
    .rst_n             (reset_n),
    .enable            (enable),
    .recalibrate       (recalibrate),
    .cal_window        (cal_window_used),
    .read_window       (read_window_used),
    .settle            (settle),
    .window_done       (window_done),
    .window_count      (count),
    .ring_moving       (ring_moving),
    .ring_stalled      (ring_stalled),
    .converter_ready   (converter_ready),
    .cal_bad           (cal_bad),
    .window_start      (window_start),
    .window_continuous (window_continuous),
    .window_cancel     (window_cancel),
    .window_length     (window_length),
    .counter_clear     (counter_clear),
    .sel_vdd1          (sel_vdd1),
    .sel_cal           (sel_cal),
    .ring_en           (ring_en),
    .cal_req           (cal_req),
    .cal_done          (cal_done),
    .cal_error         (cal_error),
    .measuring         (measuring),
    .converter_active  (converter_active),
    .converter_upper   (converter_upper),
    .convert           (convert),
    .cal_count_1       (cal_count_1),
    .cal_count_2       (cal_count_2),
    .cal_count_3       (cal_count_3),
    .cal_length        (cal_length)
  );

  // Slopes follow the window in progress once measurement has started
  assign read_length = measuring ? running_length : read_window_used;

  guasm_converter converter (
    .clk           (clk),
    .rst_n         (reset_n),
    .active        (converter_active),
    .upper_known   (converter_upper),
    .cal_count_1   (cal_count_1),
    .cal_count_2   (cal_count_2),
    .cal_count_3   (cal_count_3),
    .cal_length    (cal_length),
    .read_length   (read_length),
    .convert       (convert),
    .count         (count),
    .count_length  (count_length),
    .ready         (converter_ready),
    .cal_bad       (cal_bad),
    .reading       (reading),
    .reading_valid (reading_valid)
  );

endmodule

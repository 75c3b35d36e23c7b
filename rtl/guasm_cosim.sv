// ============================================================================
//  guasm_cosim.sv
//  Single-vector wrapper of guasm_logic for d_cosim
// ============================================================================

// The d_cosim shim built by vlnggen maps the first node of an instance's
// input list to digital_in[40] and the first node of its output list to
// digital_out[38]. Nodes are therefore listed from the top bit down, in
// the order of these tables.
//
//   digital_in     Signal
//   40             clk
//   39             rst_n
//   38             ring_clk
//   37             enable
//   36             recalibrate
//   35:23          cal_window[12:0]
//   22:10          read_window[12:0]
//   9:0            settle[9:0]
//
//   digital_out    Signal
//   38             sel_vdd1
//   37             sel_cal
//   36             ring_en
//   35:34          cal_req[1:0]
//   33             cal_done
//   32             cal_error
//   31             reading_valid
//   30:16          reading[14:0]
//   15:0           count[15:0]

// The wrapper is only for the Verilator build, so it is hidden from
// synthesis and guasm_logic stays the top level there.
`ifdef VERILATOR

module guasm_cosim (
  input  logic [40:0] digital_in,
  output logic [38:0] digital_out
);

  guasm_logic core (
    .clk           (digital_in[40]),
    .rst_n         (digital_in[39]),
    .ring_clk      (digital_in[38]),
    .enable        (digital_in[37]),
    .recalibrate   (digital_in[36]),
    .cal_window    (digital_in[35:23]),
    .read_window   (digital_in[22:10]),
    .settle        (digital_in[9:0]),
    .sel_vdd1      (digital_out[38]),
    .sel_cal       (digital_out[37]),
    .ring_en       (digital_out[36]),
    .cal_req       (digital_out[35:34]),
    .cal_done      (digital_out[33]),
    .cal_error     (digital_out[32]),
    .reading_valid (digital_out[31]),
    .reading       (digital_out[30:16]),
    .count         (digital_out[15:0])
  );

endmodule

`endif

// cal_sar with one input and one output vector, for d_cosim through Verilator
module cal_sar_cosim (
    input  logic [12:0] in,
    output logic [5:0]  out
);

  cal_sar calibration (
      .clk      (in[0]),
      .en       (in[1]),
      .bias_ok  (in[2]),
      .cal_en   (in[3]),
      .cmp_upper(in[4]),
      .cmp_lower(in[5]),
      .band     (in[7:6]),
      .code_in  (in[12:8]),
      .code     (out[4:0]),
      .cal_done (out[5])
  );

endmodule

// cal_sar with one input and one output vector, for d_cosim through Verilator
module cal_sar_cosim (
    input  logic [11:0] in,
    output logic [5:0]  out
);

  cal_sar calibration (
      .clk     (in[0]),
      .en      (in[1]),
      .bias_ok (in[2]),
      .cal_en  (in[3]),
      .cmp     (in[4]),
      .band    (in[6:5]),
      .code_in (in[11:7]),
      .code    (out[4:0]),
      .cal_done(out[5])
  );

endmodule

// Reset test of cal_sar in Icarus (iverilog -g2012): every register starts
// unknown, as in silicon; en low must define every output, and the outputs must
// stay defined after release. Counts each output bit that is x or z at each
// check point from the fall of en on, and prints "unknown_outputs = N".
`timescale 1ns / 1ps

module cal_sar_reset;

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  logic clk = 1'b0;
  logic en = 1'bx;  // unknown while the supply rises, then low: the power-up rule
  logic bias_ok = 1'b1;
  logic cal_en = 1'b1;
  logic [1:0] band = 2'b00;
  logic [4:0] code_in = 5'b00101;
  logic cmp_upper, cmp_lower;
  logic [4:0] code;
  logic cal_done;

  always #10 clk = ~clk;  // 50 MHz

  // comparators of a toy tank: the swing rises with the code, threshold between
  // codes 19 and 20 (upper) and 17 and 18 (lower); an unknown code gives unknown
  // decisions, so an x reaches the next check
  always @(posedge clk) begin
    #1;
    cmp_upper = code > 5'd19;
    cmp_lower = code > 5'd17;
  end

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  cal_sar calibration (
      .clk      (clk),
      .en       (en),
      .bias_ok  (bias_ok),
      .cal_en   (cal_en),
      .cmp_upper(cmp_upper),
      .cmp_lower(cmp_lower),
      .band     (band),
      .code_in  (code_in),
      .code     (code),
      .cal_done (cal_done)
  );

  // ---------------------------------------------------------------------------
  // Probes
  // ---------------------------------------------------------------------------

  int unknown_outputs = 0;
  int points = 0;

  task automatic probe(input string where);
    int unknown;
    unknown = 0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (code[bit_index] === 1'bx || code[bit_index] === 1'bz) unknown++;
    if (cal_done === 1'bx || cal_done === 1'bz) unknown++;
    points++;
    unknown_outputs += unknown;
    $display("%-40s t %7.1f ns: code %b cal_done %b, %0d unknown", where, $realtime, code, cal_done,
             unknown);
  endtask

  initial begin
    cmp_upper = 1'b0;
    cmp_lower = 1'b0;
    // Registers and en unknown at first. A level held from time zero makes no
    // event, so en is driven low at 2 ns, before the first clock edge.
    #2 en = 1'b0;
    #1 probe("en low, before any clock edge");
    #40 probe("en low, two clock edges");
    // release between edges, then watch the synchroniser and the search
    #34 en = 1'b1;
    @(negedge clk) probe("en high, 1 cycle");
    @(negedge clk) probe("en high, 2 cycles");
    @(negedge clk) probe("en high, 3 cycles");
    repeat (3) @(negedge clk);
    probe("en high, 6 cycles (first bit)");
    repeat (19) @(negedge clk);
    probe("en high, 25 cycles (done)");
    repeat (25) @(negedge clk);
    probe("en high, 50 cycles (tracking)");
    // manual code, then a fresh search
    #3 cal_en = 1'b0;
    @(negedge clk) probe("cal_en low");
    #3 cal_en = 1'b1;
    @(negedge clk) probe("cal_en high again, 1 cycle");
    repeat (24) @(negedge clk);
    probe("cal_en high again, 25 cycles");
    // reset applied again after running
    #3 en = 1'b0;
    #1 probe("en low again");
    repeat (2) @(negedge clk);
    probe("en low again, 2 cycles");
    $display("check points %0d, output bits %0d", points, points * 6);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

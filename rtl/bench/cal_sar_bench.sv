// Self-checking bench of cal_sar around a behavioural oscillator, detector and
// comparators. Verilator (--binary --timing). Each failed check prints a line
// starting FAIL and counts; the last line is "failures = N".
`timescale 1ns / 1ps

module cal_sar_bench;

  // ---------------------------------------------------------------------------
  // Oscillator, detector and comparators
  // ---------------------------------------------------------------------------

  // Tail DAC, both half-legs: 130 uA a unit, base leg 17 units, band leg 10 units
  // in band 00 alone, code in units (design/tail_dac.sp).
  localparam real UnitMa = 0.13;
  localparam int BaseUnits = 17;
  localparam int BandUnits = 10;

  // Tank resistance at the bases times the fundamental ratio, kOhm, at vtune 0.1 V
  // and 1.1 V, linear between. About 1.2 times across each band, as a 6% band
  // drifts (architecture, calibration sequence). Bands 00 and 01 rise with vtune,
  // 10 and 11 fall, as on the first tank (review V6), so tracking steps both ways.
  localparam real TankLow[4] = '{0.134, 0.170, 0.230, 0.295};
  localparam real TankHigh[4] = '{0.161, 0.204, 0.205, 0.246};

  // comparator thresholds, Vppd
  localparam real UpperVppd = 0.83;
  localparam real LowerVppd = 0.76;
  // swing window after calibration and tracking, Vppd
  localparam real WindowLow = 0.64;
  localparam real WindowHigh = 0.96;

  localparam real StepNs = 0.5;  // model time step
  localparam real TankLagNs = 4.0;  // envelope settling
  localparam real DetectorSlewVpns = 0.010;  // falling slew of the hold node
  localparam real VbnLowAtBiasOk = 0.05;  // vbn short by 5% as bias_ok rises
  localparam real VbnTauNs = 800.0;  // vbn filter

  localparam logic [4:0] FirstCode = 5'b10000;

  function automatic real tail_ma(input logic [1:0] band_select, input logic [4:0] tail_code);
    int units;
    units = BaseUnits + int'(tail_code) + ((band_select == 2'b00) ? BandUnits : 0);
    return UnitMa * real'(units);
  endfunction

  function automatic real tank_kohm(input logic [1:0] band_select, input real tune);
    real low, high;
    low  = TankLow[band_select];
    high = TankHigh[band_select];
    return low + (high - low) * (tune - 0.1) / 1.0;
  endfunction

  // settled swing with the reference settled
  function automatic real settled_vppd(input logic [1:0] band_select, input logic [4:0] tail_code,
                                       input real tune);
    return tail_ma(band_select, tail_code) * tank_kohm(band_select, tune);
  endfunction

  // the code an ideal search ends at: the largest below the upper threshold
  function automatic logic [4:0] ideal_code(input logic [1:0] band_select, input real tune);
    logic [4:0] best;
    best = 5'd0;
    for (int trial = 0; trial < 32; trial++)
      if (settled_vppd(band_select, 5'(trial), tune) < UpperVppd) best = 5'(trial);
    return best;
  endfunction

  // ---------------------------------------------------------------------------
  // Stimulus signals
  // ---------------------------------------------------------------------------

  logic clk = 1'b0;
  logic en = 1'b0;
  logic bias_ok = 1'b0;
  logic cal_en = 1'b1;
  logic [1:0] band = 2'b00;
  logic [4:0] code_in = 5'b00101;
  real vtune = 0.1;

  logic cmp_upper = 1'b0;
  logic cmp_lower = 1'b0;
  logic [4:0] code;
  logic cal_done;

  real swing = 0.0;  // envelope at the bases, Vppd
  real detected = 0.0;  // detector hold node, in Vppd of swing
  real vbn_ratio = 0.0;
  realtime bias_ok_rise = 0.0;

  always #10 clk = ~clk;  // 50 MHz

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
  // Model in time
  // ---------------------------------------------------------------------------

  always @(posedge bias_ok) bias_ok_rise = $realtime;

  // tail current, tank envelope, detector
  initial begin
    real target, lag;
    lag = 1.0 - $exp(-StepNs / TankLagNs);
    forever begin
      #(StepNs);
      if (bias_ok) vbn_ratio = 1.0 - VbnLowAtBiasOk * $exp(-($realtime - bias_ok_rise) / VbnTauNs);
      else vbn_ratio = 0.0;
      target = en ? vbn_ratio * settled_vppd(band, code, vtune) : 0.0;
      swing = swing + (target - swing) * lag;
      // the hold node follows a rise at once and falls at its sink's slew
      if (swing >= detected) detected = swing;
      else if (detected - swing > DetectorSlewVpns * StepNs) detected = detected - DetectorSlewVpns * StepNs;
      else detected = swing;
    end
  end

  // latched comparators: decide on the rising edge, valid 1 ns later
  always @(posedge clk) begin
    logic upper_decision, lower_decision;
    upper_decision = detected > UpperVppd;
    lower_decision = detected > LowerVppd;
    #1;
    cmp_upper = upper_decision;
    cmp_lower = lower_decision;
  end

  // ---------------------------------------------------------------------------
  // Probes
  // ---------------------------------------------------------------------------

  int failures = 0;
  int cycle = 0;
  string case_name = "start";

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s, %.1f ns: %s", case_name, $realtime, message);
    end
  endtask

  always @(posedge clk) cycle++;

  // Rules checked mid-cycle throughout: cal_en low gives code_in and no cal_done,
  // en low gives no cal_done, and after cal_done each step is one LSB, at least
  // three cycles after the last, in the direction that the comparators said at
  // the edge that made it.
  logic [4:0] code_before = FirstCode;
  logic done_before = 1'b0;
  logic upper_before = 1'b0;
  logic lower_before = 1'b0;
  int last_step_cycle = -100;
  int steps_down = 0;
  int steps_up = 0;
  int rule_failures = 0;

  task automatic rule(input bit condition, input string message);
    if (!condition) begin
      rule_failures++;
      // the first few of a kind are enough to read
      if (rule_failures <= 10) check(1'b0, message);
      else failures++;
    end
  endtask

  always @(negedge clk) begin
    if (!cal_en) begin
      rule(code == code_in, $sformatf("cal_en low, code %b, code_in %b", code, code_in));
      rule(!cal_done, "cal_en low, cal_done high");
    end
    if (!en) rule(!cal_done, "en low, cal_done high");
    if (cal_en && cal_done && done_before && code != code_before) begin
      if (code == code_before - 5'd1) begin
        steps_down++;
        rule(upper_before, $sformatf("code stepped down to %0d without cmp_upper", code));
      end else if (code == code_before + 5'd1) begin
        steps_up++;
        rule(!lower_before, $sformatf("code stepped up to %0d with cmp_lower high", code));
      end else begin
        rule(1'b0, $sformatf("tracking jumped from %0d to %0d", code_before, code));
      end
      rule(cycle - last_step_cycle >= 3, $sformatf("tracking steps %0d cycles apart",
                                                   cycle - last_step_cycle));
      last_step_cycle = cycle;
    end
    code_before  = code;
    done_before  = cal_done && cal_en;
    upper_before = cmp_upper;
    lower_before = cmp_lower;
  end

  // swing window, watched while vtune moves after calibration
  bit window_watch = 1'b0;
  real window_min = 10.0;
  real window_max = 0.0;
  int window_misses = 0;

  always @(negedge clk) begin
    if (window_watch) begin
      if (swing < window_min) window_min = swing;
      if (swing > window_max) window_max = swing;
      if (swing < WindowLow || swing > WindowHigh) window_misses++;
    end
  end

  // wait for cal_done up to a number of cycles; gives the cycles taken, or -1
  task automatic wait_done(input int limit, output int taken);
    int start;
    start = cycle;
    taken = -1;
    while (cycle - start <= limit) begin
      @(negedge clk);
      if (cal_done) begin
        taken = cycle - start;
        return;
      end
    end
  endtask

  // cal_done must stay low for a number of cycles
  task automatic expect_no_done(input int cycles, input string why);
    repeat (cycles) begin
      @(negedge clk);
      if (cal_done) begin
        check(1'b0, $sformatf("cal_done high early: %s", why));
        return;
      end
    end
  endtask

  // the searched code and its swing, two cycles after cal_done
  task automatic check_result(input int taken, input int limit, input string what);
    logic [4:0] expected;
    check(taken >= 0, $sformatf("no cal_done within %0d cycles of %s", limit, what));
    if (taken < 0) return;
    repeat (2) @(negedge clk);
    expected = ideal_code(band, vtune);
    $display("%s: cal_done %0d cycles after %s, code %0d (ideal %0d), %.3f Vppd",
             case_name, taken, what, code, expected, swing);
    check(code == expected, $sformatf("code %0d, ideal search gives %0d", code, expected));
    check(swing >= WindowLow && swing <= WindowHigh, $sformatf("final swing %.3f Vppd", swing));
    check(swing < UpperVppd, $sformatf("final swing %.3f Vppd above the upper threshold", swing));
  endtask

  // the code and cal_done holding still, 2 us at 50 MHz
  task automatic hold_still(input string where);
    logic [4:0] held;
    int moves;
    held  = code;
    moves = 0;
    check(swing > LowerVppd && swing < UpperVppd,
          $sformatf("%s: swing %.3f Vppd outside the dead band", where, swing));
    repeat (100) begin
      @(negedge clk);
      if (code != held || !cal_done) moves++;
    end
    check(moves == 0, $sformatf("%s: code or cal_done moved in %0d of 100 cycles", where, moves));
  endtask

  // vtune end to end in a time, in steps of 1 ns
  task automatic ramp_vtune(input real from, input real to, input int ns);
    for (int step = 0; step <= ns; step++) begin
      vtune = from + (to - from) * real'(step) / real'(ns);
      #1;
    end
  endtask

  // tracking across one ramp: steps in the expected direction only, swing in the window
  task automatic track(input real from, input real to, input bit expect_down);
    int down_start, up_start;
    down_start = steps_down;
    up_start = steps_up;
    window_min = 10.0;
    window_max = 0.0;
    window_misses = 0;
    window_watch = 1'b1;
    ramp_vtune(from, to, 20000);
    repeat (5) @(negedge clk);
    window_watch = 1'b0;
    $display("%s: vtune %.1f to %.1f V in 20 us, %0d steps down, %0d up, code %0d, swing %.3f to %.3f Vppd",
             case_name, from, to, steps_down - down_start, steps_up - up_start, code, window_min,
             window_max);
    if (expect_down) begin
      check(steps_down - down_start >= 3, "fewer than three steps down as the swing rose");
      check(steps_up == up_start, "a step up as the swing rose");
    end else begin
      check(steps_up - up_start >= 3, "fewer than three steps up as the swing fell");
      check(steps_down == down_start, "a step down as the swing fell");
    end
    check(window_misses == 0, $sformatf("swing left 0.64..0.96 Vppd in %0d cycles (%.3f to %.3f)",
                                        window_misses, window_min, window_max));
    check(cal_done, "cal_done fell while tracking");
  endtask

  // everything off, then the reference present and settled
  task automatic power_down(input bit keep_reference);
    #7;
    en = 1'b0;
    cal_en = 1'b1;
    if (!keep_reference) bias_ok = 1'b0;
    #200;
    if (!keep_reference) begin
      bias_ok = 1'b1;
      #5000;
    end
    @(posedge clk);
    #7;
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus: the cases
  // ---------------------------------------------------------------------------

  initial begin
    int taken;

    // highest band edge, then tracking both ways
    case_name = "highest edge";
    band = 2'b00;
    vtune = 0.1;
    power_down(1'b0);
    en = 1'b1;
    wait_done(40, taken);
    check_result(taken, 40, "en");
    hold_still("after cal_done");
    case_name = "highest edge tracking";
    track(0.1, 1.1, 1'b1);
    hold_still("at vtune 1.1 V");
    track(1.1, 0.1, 1'b0);
    hold_still("at vtune 0.1 V");

    // lowest band edge, then tracking both ways
    case_name = "lowest edge";
    band = 2'b11;
    vtune = 1.1;
    power_down(1'b1);
    en = 1'b1;
    wait_done(40, taken);
    check_result(taken, 40, "en");
    hold_still("after cal_done");
    case_name = "lowest edge tracking";
    track(1.1, 0.1, 1'b1);
    hold_still("at vtune 0.1 V");
    track(0.1, 1.1, 1'b0);
    hold_still("at vtune 1.1 V");

    // bias_ok 100 ns after en: the search waits 96 cycles for vbn
    case_name = "late bias_ok";
    band = 2'b00;
    vtune = 0.1;
    power_down(1'b0);
    bias_ok = 1'b0;
    en = 1'b1;
    #100;
    bias_ok = 1'b1;
    expect_no_done(96, "before vbn settled");
    wait_done(40, taken);
    check_result(taken + 96, 136, "bias_ok");
    hold_still("after cal_done");

    // band 00 to 11 in the search, then to 01 after cal_done
    case_name = "band change mid-search";
    band = 2'b00;
    vtune = 0.6;
    power_down(1'b1);
    en = 1'b1;
    repeat (12) @(negedge clk);
    #3;
    band = 2'b11;
    expect_no_done(15, "after the band change");
    wait_done(25, taken);
    check_result(taken + 15, 40, "the band change");
    hold_still("after cal_done");
    case_name = "band change after done";
    band = 2'b01;
    repeat (4) @(negedge clk);
    check(!cal_done, "cal_done still high 4 cycles after the band change");
    expect_no_done(11, "after the band change");
    wait_done(25, taken);
    check_result(taken + 15, 40, "the band change");
    hold_still("after cal_done");

    // en low for 40 ns mid-search, then a 5 ns glitch
    case_name = "en toggled mid-search";
    band = 2'b10;
    vtune = 0.3;
    power_down(1'b1);
    en = 1'b1;
    repeat (10) @(negedge clk);
    #3;
    en = 1'b0;
    #1;
    check(!cal_done && code == FirstCode, $sformatf("en low: code %b, cal_done %b", code, cal_done));
    #39;
    en = 1'b1;
    expect_no_done(15, "after en rose again");
    wait_done(25, taken);
    check_result(taken + 15, 40, "en rose again");
    hold_still("after cal_done");
    case_name = "en glitch after done";
    #3;
    en = 1'b0;
    #5;
    en = 1'b1;
    @(negedge clk);
    check(!cal_done, "cal_done high after the en glitch");
    expect_no_done(14, "after the en glitch");
    wait_done(25, taken);
    check_result(taken + 15, 40, "the en glitch");

    // cal_en low for 100 ns mid-search: code_in meanwhile, then a fresh search
    case_name = "cal_en toggled mid-search";
    band = 2'b01;
    vtune = 0.9;
    code_in = 5'b00111;
    power_down(1'b1);
    en = 1'b1;
    repeat (12) @(negedge clk);
    #3;
    cal_en = 1'b0;
    #1;
    check(!cal_done && code == code_in, $sformatf("cal_en low: code %b, cal_done %b", code, cal_done));
    #99;
    cal_en = 1'b1;
    @(negedge clk);
    check(code == FirstCode, $sformatf("code %b as cal_en rose, not the first code", code));
    expect_no_done(14, "after cal_en rose");
    wait_done(25, taken);
    check_result(taken + 15, 40, "cal_en rose");
    hold_still("after cal_done");

    // cal_en rising 3 us after enable: no search result in the meantime
    case_name = "cal_en rising after enable";
    band = 2'b00;
    vtune = 0.5;
    code_in = 5'b00011;
    power_down(1'b1);
    cal_en = 1'b0;
    en = 1'b1;
    #1500;
    code_in = 5'b11100;
    #1500;
    check(!cal_done && code == code_in, $sformatf("before cal_en: code %b, cal_done %b", code, cal_done));
    cal_en = 1'b1;
    @(negedge clk);
    check(code == FirstCode, $sformatf("code %b as cal_en rose, not the first code", code));
    expect_no_done(14, "after cal_en rose");
    wait_done(25, taken);
    check_result(taken + 15, 40, "cal_en rose");
    hold_still("after cal_done");
    case_name = "cal_en low after done";
    #3;
    cal_en = 1'b0;
    #1;
    check(!cal_done && code == code_in, $sformatf("cal_en low: code %b, cal_done %b", code, cal_done));
    repeat (20) @(negedge clk);

    case_name = "end";
    $display("tracking steps in all: %0d down, %0d up; rule failures %0d", steps_down, steps_up,
             rule_failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

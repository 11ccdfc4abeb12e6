// Calibration of the oscillator's tail code against two swing thresholds. Once en,
// bias_ok and cal_en have passed their synchronisers and the tank has had three
// cycles to start, a successive-approximation search sets the code from the MSB
// down, three cycles a bit, keeping a bit while the swing is below the upper
// threshold. After cal_done we keep tracking: the code steps one LSB when the swing
// leaves the band between the two thresholds, at most once every three cycles. en
// low resets everything, and with cal_en low code_in sets the code.
module cal_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cal_en,
    input  logic       cmp_upper,
    input  logic       cmp_lower,
    input  logic [1:0] band,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic       cal_done
);

  localparam logic [4:0] FirstCode = 5'b10000;
  localparam logic [4:0] LowestCode = 5'b00000;
  localparam logic [4:0] HighestCode = 5'b11111;
  // The first read comes 5 edges after the start edge: 3 cycles of start-up
  // after the synchroniser, then 3 for the MSB.
  localparam logic [2:0] StartWait = 3'd4;
  localparam logic [2:0] BitWait = 3'd2;
  localparam logic [2:0] TrackWait = 3'd2;

  // reset synchronisers
  // en low clears every register at once, and its rise reaches the logic two edges
  // later. cal_en low clears the search the same way, so any fall of cal_en,
  // however short, makes its next rise start a fresh search.
  logic en_meta, reset_n;
  logic cal_meta, search_reset_n;
  logic cal_clear_n;

  assign cal_clear_n = en && cal_en;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      reset_n <= en_meta;
    end
  end

  always_ff @(posedge clk or negedge cal_clear_n) begin
    if (!cal_clear_n) begin
      cal_meta       <= 1'b0;
      search_reset_n <= 1'b0;
    end else begin
      cal_meta       <= 1'b1;
      search_reset_n <= cal_meta;
    end
  end

  // input synchronisers
  logic       bias_meta, bias_sync;
  logic [1:0] band_meta, band_sync, band_seen;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      bias_meta <= 1'b0;
      bias_sync <= 1'b0;
      band_meta <= 2'b00;
      band_sync <= 2'b00;
    end else begin
      bias_meta <= bias_ok;
      bias_sync <= bias_meta;
      band_meta <= band;
      band_sync <= band_meta;
    end
  end

  // vbn settling wait
  // bias_ok rises with vbn still a few percent low, and vbn's filter settles with
  // a time constant near 0.8 us, so after a late bias_ok the search waits about 2.4
  // time constants more. The wait is armed only from the second cycle after reset,
  // because the en and bias_ok synchronisers can leave reset one edge apart: a
  // reference present before en then never arms it.
  localparam logic [6:0] SettleCycles = 7'd96;
  logic [6:0] settle;
  logic       started;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      started <= 1'b0;
      settle  <= 7'd0;
    end else begin
      started <= 1'b1;
      if (started && !bias_sync)
        settle <= SettleCycles;
      else if (settle != 7'd0)
        settle <= settle - 7'd1;
    end
  end

  // search and tracking
  logic       active, done, run, band_change;
  logic [4:0] search, trial_bit;
  logic [2:0] timer;

  // A band change drops run for one cycle, so the search restarts from 10000.
  assign band_change = active && (band_sync != band_seen);
  assign run = reset_n && bias_sync && (settle == 7'd0) && !band_change;

  always_ff @(posedge clk or negedge search_reset_n) begin
    if (!search_reset_n) begin
      active    <= 1'b0;
      done      <= 1'b0;
      search    <= FirstCode;
      trial_bit <= FirstCode;
      timer     <= StartWait;
      band_seen <= 2'b00;
    end else begin
      band_seen <= band_sync;
      if (!run) begin
        active <= 1'b0;
        done   <= 1'b0;
      end else if (!active) begin
        active    <= 1'b1;
        search    <= FirstCode;
        trial_bit <= FirstCode;
        timer     <= StartWait;
      end else begin
        if (trial_bit == 5'b0)
          done <= 1'b1;

        if (timer != 3'd0) begin
          timer <= timer - 3'd1;
        end else if (trial_bit != 5'b0) begin
          search    <= (cmp_upper ? search & ~trial_bit : search) | (trial_bit >> 1);
          trial_bit <= trial_bit >> 1;
          timer     <= BitWait;
        end else if (cmp_upper && search != LowestCode) begin
          search <= search - 5'd1;
          timer  <= TrackWait;
        end else if (!cmp_lower && search != HighestCode) begin
          search <= search + 5'd1;
          timer  <= TrackWait;
        end
      end
    end
  end

  // outputs
  assign code     = cal_en ? (active ? search : FirstCode) : code_in;
  assign cal_done = cal_en && done;

endmodule

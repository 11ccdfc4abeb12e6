// Successive-approximation search of the oscillator's tail code against the
// swing comparator, from the MSB down, three clock cycles a bit. It starts once
// en and bias_ok have passed their synchronisers and the oscillator has had
// three cycles to start, and a change of band starts it again. After a late
// bias_ok it also waits 96 cycles for the tail's mirror line to settle. While
// the search is idle the code is 10000, the code the tail starts at, and with
// cal_en low code_in sets the code directly.
module cal_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cal_en,
    input  logic       cmp,
    input  logic [1:0] band,
    input  logic [4:0] code_in,
    output logic [4:0] code,
    output logic       cal_done
);

  localparam logic [4:0] FirstCode = 5'b10000;
  // The first read comes 5 edges after the start edge: 3 cycles of start-up
  // after the synchroniser, then 3 for the MSB.
  localparam logic [2:0] StartWait = 3'd4;
  localparam logic [2:0] BitWait = 3'd2;

  // synchronisers
  // The bias path stores bias_ok inverted, so that all-zero registers mean a
  // settled bias: a simulation that starts from a settled operating point then
  // waits for nothing, while a real late reference arms the settling wait.
  logic       en_meta, en_sync;
  logic       bias_low_meta, bias_low_sync;
  logic [1:0] band_meta, band_sync, band_seen;

  always_ff @(posedge clk) begin
    en_meta       <= en;
    en_sync       <= en_meta;
    bias_low_meta <= !bias_ok;
    bias_low_sync <= bias_low_meta;
    band_meta     <= band;
    band_sync     <= band_meta;
    band_seen     <= band_sync;
  end

  // vbn settling wait
  // bias_ok rises with vbn still a few percent low, and vbn's filter settles with
  // a time constant near 0.8 us, so the search waits about 2.4 time constants more.
  localparam logic [6:0] SettleCycles = 7'd96;
  logic [6:0] settle;

  always_ff @(posedge clk) begin
    if (bias_low_sync)
      settle <= SettleCycles;
    else if (settle != 7'd0)
      settle <= settle - 7'd1;
  end

  // search
  logic       active, done;
  logic [4:0] search, trial_bit;
  logic [2:0] timer;
  logic       run;

  // A band change drops run for one cycle, so the search restarts from 10000.
  assign run = en_sync && !bias_low_sync && (settle == 7'd0) && (band_sync == band_seen);

  always_ff @(posedge clk) begin
    if (!run) begin
      active <= 1'b0;
      done   <= 1'b0;
    end else if (!active) begin
      active    <= 1'b1;
      search    <= FirstCode;
      trial_bit <= FirstCode;
      timer     <= StartWait;
    end else if (trial_bit != 5'b0) begin
      if (timer == 3'd0) begin
        search    <= (cmp ? search & ~trial_bit : search) | (trial_bit >> 1);
        trial_bit <= trial_bit >> 1;
        timer     <= BitWait;
      end else begin
        timer <= timer - 3'd1;
      end
    end else begin
      done <= 1'b1;
    end
  end

  // outputs
  assign code     = cal_en ? (active ? search : FirstCode) : code_in;
  assign cal_done = cal_en && done;

endmodule

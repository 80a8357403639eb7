// ----------------------------------------------------------------------
// rx_prbs_check.sv   Self-seeding PRBS checker and error count
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module rx_prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prbs31,
  input  logic [31:0] data,
  input  logic        restart,
  input  logic        clear,
  output logic        lock,
  output logic [15:0] errors
);

  // Runs of clean words to lock and of bad words to lose it
  localparam logic [4:0] LOCK_RUN = 5'd16;
  localparam logic [4:0] LOSE_RUN = 5'd8;

  logic [30:0] history;
  logic [31:0] expected;
  logic [31:0] mismatch;
  logic [31:0] counted;
  logic        counting;
  logic [2:0]  nibble_count [8];
  logic [5:0]  mismatch_count;
  logic [16:0] errors_sum;
  logic        seeded;
  logic [4:0]  run;
  logic        prbs31_last;
  logic        resync;

  rx_prbs_next next_word (
    .prbs31  (prbs31),
    .history (history),
    .word    (expected)
  );

  // An all-zero history predicts zeros forever, so a quiet input must
  // never count as a seeded pattern.
  assign seeded   = prbs31 ? (history != '0) : (history[30:24] != '0);
  assign mismatch = data ^ expected;
  assign resync   = restart || prbs31 != prbs31_last;

  // The count works on the word registered a clock earlier, because the
  // prediction, the compare and a 32-term count do not fit one word clock.
  always_comb begin
    for (int group = 0; group < 8; group++)
      nibble_count[group] = 3'(counted[4*group]) + 3'(counted[4*group+1])
                          + 3'(counted[4*group+2]) + 3'(counted[4*group+3]);
    mismatch_count = ((6'(nibble_count[0]) + 6'(nibble_count[1])) + (6'(nibble_count[2]) + 6'(nibble_count[3])))
                   + ((6'(nibble_count[4]) + 6'(nibble_count[5])) + (6'(nibble_count[6]) + 6'(nibble_count[7])));
  end

  assign errors_sum = {1'b0, errors} + 17'(mismatch_count);

  // ----------------------------------------------------------------------
  // Seeding, lock and count
  // ----------------------------------------------------------------------

  // Unlocked, the history follows the received data, so the prediction
  // reseeds on every word. Locked, it follows its own prediction, so a
  // bit error is counted once and does not spread.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      lock        <= 1'b0;
      run         <= '0;
      errors      <= '0;
      prbs31_last <= 1'b0;
      counted     <= '0;
      counting    <= 1'b0;
    end else begin
      prbs31_last <= prbs31;
      counted     <= mismatch;
      counting    <= lock && !resync && !clear && !restart;

      if (resync) begin
        history <= data[31:1];
        lock    <= 1'b0;
        run     <= '0;
      end else if (!lock) begin
        history <= data[31:1];
        if (!seeded || mismatch != '0)
          run <= '0;
        else if (run == LOCK_RUN - 5'd1) begin
          lock <= 1'b1;
          run  <= '0;
        end else
          run <= run + 5'd1;
      end else begin
        history <= expected[31:1];
        if (mismatch == '0)
          run <= '0;
        else if (run == LOSE_RUN - 5'd1) begin
          lock <= 1'b0;
          run  <= '0;
        end else
          run <= run + 5'd1;
      end

      if (clear || restart)
        errors <= '0;
      else if (counting)
        errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
    end

endmodule

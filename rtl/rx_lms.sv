// ----------------------------------------------------------------------
// rx_lms.sv   Sign-sign LMS of h1 and dLev
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module rx_lms (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        begin_run,
  input  logic        adapt,
  input  logic        track,
  input  logic        settled,
  input  logic [31:0] word_data,
  input  logic [15:0] word_err,
  input  logic        word_last,
  input  logic        minus_first,
  input  logic [7:0]  dlev_min,
  input  logic [7:0]  h1,
  input  logic [7:0]  dlev,
  input  logic [4:0]  saturation,
  output logic        write,
  output logic [7:0]  h1_value,
  output logic [7:0]  dlev_value,
  output logic        epoch_minus,
  output logic        converged,
  output logic        saturated
);

  // Eight words hold 128 error samples, one for every position of the
  // 127-bit PRBS7 period, so every window sees the whole pattern.
  localparam logic [2:0] LAST_WORD     = 3'd7;
  localparam logic [3:0] REVERSALS     = 4'd8;
  localparam logic [6:0] AVERAGE       = 7'd64;
  localparam int         AVERAGE_SHIFT = 6;

  localparam logic [1:0] COARSE    = 2'd0;
  localparam logic [1:0] AVERAGING = 2'd1;
  localparam logic [1:0] DONE      = 2'd2;

  logic [1:0]         phase;
  logic [2:0]         words;
  logic signed [9:0]  window_sum;
  logic signed [1:0]  last_plus, last_minus;
  logic [3:0]         reversals_plus, reversals_minus;
  logic [6:0]         averaged;
  logic signed [15:0] sum_dlev, sum_h1;

  // ----------------------------------------------------------------------
  // Error samples of one word
  // ----------------------------------------------------------------------

  logic [15:0]       eligible;
  logic [4:0]        above, below;
  logic signed [5:0] word_sum;

  // Error bit i belongs to data bit 2i, whose previous bit is 2i-1
  always_comb
    for (int i = 0; i < 16; i++) begin
      logic previous;
      previous    = i == 0 ? word_last : word_data[2*i-1];
      eligible[i] = word_data[2*i] && previous == !epoch_minus;
    end

  always_comb begin
    above = '0;
    below = '0;
    for (int i = 0; i < 16; i++) begin
      above = above + 5'(eligible[i] &&  word_err[i]);
      below = below + 5'(eligible[i] && !word_err[i]);
    end
    word_sum = signed'(6'(above) - 6'(below));
  end

  // ----------------------------------------------------------------------
  // Window and update
  // ----------------------------------------------------------------------

  logic              active, take, update;
  logic signed [9:0] total;
  logic signed [1:0] direction;
  logic              shift;
  logic signed [9:0] dlev_next, h1_next;
  logic              overflow;

  assign active = (track || (adapt && phase != DONE)) && !saturated;
  assign take   = active && settled && saturation == '0;
  assign update = take && words == LAST_WORD;
  assign total  = window_sum + 10'(word_sum);

  assign direction = total > 0 ? 2'sd1 : total < 0 ? -2'sd1 : 2'sd0;

  // An update moves one epoch's threshold by two codes, so each keeps the
  // parity it started with. Halfway through the average dLev takes one
  // extra code, so that the average covers both parities.
  assign shift     = adapt && phase == AVERAGING && averaged == AVERAGE / 7'd2;
  assign dlev_next = 10'(signed'(dlev)) + 10'(direction) + (shift ? 10'sd1 : 10'sd0);
  assign h1_next   = epoch_minus ? 10'(signed'(h1)) - 10'(direction)
                                 : 10'(signed'(h1)) + 10'(direction);
  assign overflow  = dlev_next > 10'sd127 || dlev_next < -10'sd127
                  || h1_next   > 10'sd127 || h1_next   < -10'sd127;

  // ----------------------------------------------------------------------
  // Convergence and average
  // ----------------------------------------------------------------------

  logic               reversed, reversals_done, last_average;
  logic [3:0]         reversals_plus_next, reversals_minus_next;
  logic signed [15:0] total_dlev, total_h1;
  logic signed [9:0]  mean_dlev, mean_h1;

  function automatic logic at_least(input logic signed [9:0] value, input logic [7:0] minimum);
    return value >= signed'({2'b00, minimum});
  endfunction

  // Reversals are counted on each epoch's own threshold
  assign reversed = direction != 2'sd0
                 && (epoch_minus ? last_minus != 2'sd0 && direction != last_minus
                                 : last_plus  != 2'sd0 && direction != last_plus);

  assign reversals_plus_next  = reversals_plus  + 4'(reversed && !epoch_minus);
  assign reversals_minus_next = reversals_minus + 4'(reversed &&  epoch_minus);
  assign reversals_done       = reversals_plus_next >= REVERSALS && reversals_minus_next >= REVERSALS;

  assign last_average = adapt && phase == AVERAGING && averaged == AVERAGE - 7'd1;
  assign total_dlev   = sum_dlev + 16'(dlev_next);
  assign total_h1     = sum_h1   + 16'(h1_next);
  assign mean_dlev    = 10'((total_dlev + 16'sd32) >>> AVERAGE_SHIFT);
  assign mean_h1      = 10'((total_h1   + 16'sd32) >>> AVERAGE_SHIFT);

  assign write      = update && !overflow;
  assign dlev_value = unsigned'(8'(last_average ? mean_dlev : dlev_next));
  assign h1_value   = unsigned'(8'(last_average ? mean_h1   : h1_next));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase           <= COARSE;
      words           <= '0;
      window_sum      <= '0;
      epoch_minus     <= 1'b0;
      last_plus       <= '0;
      last_minus      <= '0;
      reversals_plus  <= '0;
      reversals_minus <= '0;
      averaged        <= '0;
      sum_dlev        <= '0;
      sum_h1          <= '0;
      converged       <= 1'b0;
      saturated       <= 1'b0;
    end else if (begin_run) begin
      phase           <= COARSE;
      words           <= '0;
      window_sum      <= '0;
      epoch_minus     <= minus_first;
      last_plus       <= '0;
      last_minus      <= '0;
      reversals_plus  <= '0;
      reversals_minus <= '0;
      averaged        <= '0;
      sum_dlev        <= '0;
      sum_h1          <= '0;
      converged       <= 1'b0;
      saturated       <= 1'b0;
    end else if (!active) begin
      words      <= '0;
      window_sum <= '0;
    end else if (saturation != '0 || (update && overflow)) begin
      saturated <= 1'b1;
    end else if (take && !update) begin
      words      <= words + 3'd1;
      window_sum <= total;
    end else if (update) begin
      words       <= '0;
      window_sum  <= '0;
      epoch_minus <= !epoch_minus;

      if (direction != 2'sd0 && epoch_minus)  last_minus <= direction;
      if (direction != 2'sd0 && !epoch_minus) last_plus  <= direction;

      // Reversals on a quiet input must not carry over to a late far end
      if (!at_least(dlev_next, dlev_min)) begin
        reversals_plus  <= '0;
        reversals_minus <= '0;
      end else begin
        if (reversals_plus_next  <= REVERSALS) reversals_plus  <= reversals_plus_next;
        if (reversals_minus_next <= REVERSALS) reversals_minus <= reversals_minus_next;
      end

      // Converge, then average
      if (adapt && phase == COARSE && reversals_done && at_least(dlev_next, dlev_min)) begin
        phase    <= AVERAGING;
        averaged <= '0;
        sum_dlev <= '0;
        sum_h1   <= '0;
      end else if (last_average && at_least(mean_dlev, dlev_min)) begin
        phase     <= DONE;
        converged <= 1'b1;
      end else if (last_average) begin
        phase           <= COARSE;
        reversals_plus  <= '0;
        reversals_minus <= '0;
      end else if (adapt && phase == AVERAGING) begin
        averaged <= averaged + 7'd1;
        sum_dlev <= total_dlev;
        sum_h1   <= total_h1;
      end
    end

endmodule

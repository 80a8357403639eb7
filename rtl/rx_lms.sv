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
  logic signed [5:0] word_sum;

  // Eligible samples, +1 above and -1 below, summed as an adder tree
  function automatic logic signed [5:0] sum_of_signs(input logic [15:0] used, input logic [15:0] above);
    logic signed [2:0] pairs [8];
    logic signed [3:0] quads [4];
    logic signed [4:0] octets [2];
    for (int i = 0; i < 8; i++)
      pairs[i] = (used[2*i]   ? (above[2*i]   ? 3'sd1 : -3'sd1) : 3'sd0)
               + (used[2*i+1] ? (above[2*i+1] ? 3'sd1 : -3'sd1) : 3'sd0);
    for (int i = 0; i < 4; i++)
      quads[i] = 4'(pairs[2*i]) + 4'(pairs[2*i+1]);
    for (int i = 0; i < 2; i++)
      octets[i] = 5'(quads[2*i]) + 5'(quads[2*i+1]);
    return 6'(octets[0]) + 6'(octets[1]);
  endfunction

  // Error bit i belongs to data bit 2i, whose previous bit is 2i-1
  always_comb
    for (int i = 0; i < 16; i++) begin
      logic previous;
      previous    = i == 0 ? word_last : word_data[2*i-1];
      eligible[i] = word_data[2*i] && previous == !epoch_minus;
    end

  assign word_sum = sum_of_signs(eligible, word_err);

  // ----------------------------------------------------------------------
  // Sampled word
  // ----------------------------------------------------------------------

  logic              update;
  logic signed [5:0] sampled_sum;
  logic              sampled_settled, sampled_saturating, sampled_adapt, sampled_track;
  logic [7:0]        sampled_h1, sampled_dlev, sampled_dlev_min;

  // Registered, so that the adder tree and the update each have a clock
  //
  // The update uses the inputs of the clock in which its word was sampled.
  // The word sampled while an update is made is dropped, because its
  // samples were chosen by the old epoch and its settled flag cannot see
  // the new codes yet. begin_run acts at once, because the clock before it
  // never takes a word.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sampled_sum        <= '0;
      sampled_settled    <= 1'b0;
      sampled_saturating <= 1'b0;
      sampled_adapt      <= 1'b0;
      sampled_track      <= 1'b0;
      sampled_h1         <= '0;
      sampled_dlev       <= '0;
      sampled_dlev_min   <= '0;
    end else begin
      sampled_sum        <= word_sum;
      sampled_settled    <= settled && !update;
      sampled_saturating <= saturation != '0;
      sampled_adapt      <= adapt;
      sampled_track      <= track;
      sampled_h1         <= h1;
      sampled_dlev       <= dlev;
      sampled_dlev_min   <= dlev_min;
    end

  // ----------------------------------------------------------------------
  // Window and update
  // ----------------------------------------------------------------------

  logic              active, take;
  logic signed [9:0] total;
  logic signed [1:0] direction, h1_direction;
  logic              shift;
  logic signed [9:0] dlev_base;

  function automatic logic at_least(input logic signed [9:0] value, input logic [7:0] minimum);
    return value >= signed'({2'b00, minimum});
  endfunction

  assign active = (sampled_track || (sampled_adapt && phase != DONE)) && !saturated;
  assign take   = active && sampled_settled && !sampled_saturating;
  assign update = take && words == LAST_WORD;
  assign total  = window_sum + 10'(sampled_sum);

  assign direction    = total > 0 ? 2'sd1 : total < 0 ? -2'sd1 : 2'sd0;
  assign h1_direction = epoch_minus ? -direction : direction;

  // An update moves one epoch's threshold by two codes, so each keeps the
  // parity it started with. Halfway through the average dLev takes one
  // extra code, so that the average covers both parities.
  assign shift     = sampled_adapt && phase == AVERAGING && averaged == AVERAGE / 7'd2;
  assign dlev_base = 10'(signed'(sampled_dlev)) + (shift ? 10'sd1 : 10'sd0);

  // ----------------------------------------------------------------------
  // Outcomes of each step
  // ----------------------------------------------------------------------

  // Every value that follows an update is formed for the steps -1, 0 and
  // +1 alongside the window sum, so that only a select follows the
  // direction.
  logic signed [9:0]  dlev_after [-1:1], h1_after [-1:1];
  logic signed [15:0] total_dlev_after [-1:1], total_h1_after [-1:1];
  logic signed [9:0]  mean_dlev_after [-1:1], mean_h1_after [-1:1];
  logic signed [17:0] mean_margin [-1:1];
  logic               dlev_over [-1:1], h1_over [-1:1];
  logic               dlev_enough [-1:1], mean_enough [-1:1];

  // The sums and means are written out as one addition each, so that the
  // carries of dLev's extra code and of the rounding do not ripple twice.
  // The means are taken on the last update of the average, which never
  // carries the extra code. The mean of dLev reaches DLEV_MIN exactly when
  // its sum plus 32 reaches 64 DLEV_MIN, which is checked on the sum, in
  // 18 bits that cannot wrap.
  for (genvar step = -1; step <= 1; step++) begin : steps
    assign dlev_after[step]       = dlev_base + 10'(step);
    assign h1_after[step]         = 10'(signed'(sampled_h1)) + 10'(step);
    assign total_dlev_after[step] = sum_dlev + 16'(signed'(sampled_dlev)) + (shift ? 16'sd1 : 16'sd0)
                                  + 16'(step);
    assign total_h1_after[step]   = sum_h1   + 16'(signed'(sampled_h1))   + 16'(step);
    assign mean_dlev_after[step]  = 10'((sum_dlev + 16'(signed'(sampled_dlev)) + 16'(32 + step)) >>> AVERAGE_SHIFT);
    assign mean_h1_after[step]    = 10'((sum_h1   + 16'(signed'(sampled_h1))   + 16'(32 + step)) >>> AVERAGE_SHIFT);
    assign mean_margin[step]      = 18'(sum_dlev) + 18'(signed'(sampled_dlev)) + 18'(32 + step)
                                  - signed'(18'({sampled_dlev_min, 6'd0}));
    assign dlev_over[step]        = dlev_after[step] > 10'sd127 || dlev_after[step] < -10'sd127;
    assign h1_over[step]          = h1_after[step]   > 10'sd127 || h1_after[step]   < -10'sd127;
    assign dlev_enough[step]      = at_least(dlev_after[step], sampled_dlev_min);
    assign mean_enough[step]      = !mean_margin[step][17];
  end

  // ----------------------------------------------------------------------
  // Convergence and average
  // ----------------------------------------------------------------------

  logic               reversed, reversals_done, last_average, overflow, averaging;
  logic [3:0]         reversals_plus_next, reversals_minus_next;
  logic signed [9:0]  dlev_next, h1_next, mean_dlev, mean_h1;

  // Reversals are counted on each epoch's own threshold
  assign reversed = direction != 2'sd0
                 && (epoch_minus ? last_minus != 2'sd0 && direction != last_minus
                                 : last_plus  != 2'sd0 && direction != last_plus);

  assign reversals_plus_next  = reversals_plus  + 4'(reversed && !epoch_minus);
  assign reversals_minus_next = reversals_minus + 4'(reversed &&  epoch_minus);
  assign reversals_done       = reversals_plus_next >= REVERSALS && reversals_minus_next >= REVERSALS;

  assign dlev_next    = dlev_after[direction];
  assign h1_next      = h1_after[h1_direction];
  assign mean_dlev    = mean_dlev_after[direction];
  assign mean_h1      = mean_h1_after[h1_direction];
  assign overflow     = dlev_over[direction] || h1_over[h1_direction];
  assign last_average = sampled_adapt && phase == AVERAGING && averaged == AVERAGE - 7'd1;
  assign averaging    = update && sampled_adapt && phase == AVERAGING && !last_average;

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
      converged       <= 1'b0;
      saturated       <= 1'b0;
    end else if (!active) begin
      words      <= '0;
      window_sum <= '0;
    end else if (sampled_saturating || (update && overflow)) begin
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
      if (!dlev_enough[direction]) begin
        reversals_plus  <= '0;
        reversals_minus <= '0;
      end else begin
        if (reversals_plus_next  <= REVERSALS) reversals_plus  <= reversals_plus_next;
        if (reversals_minus_next <= REVERSALS) reversals_minus <= reversals_minus_next;
      end

      // Converge, then average
      if (sampled_adapt && phase == COARSE && reversals_done && dlev_enough[direction]) begin
        phase <= AVERAGING;
      end else if (last_average && mean_enough[direction]) begin
        phase     <= DONE;
        converged <= 1'b1;
      end else if (last_average) begin
        phase           <= COARSE;
        reversals_plus  <= '0;
        reversals_minus <= '0;
      end
    end

  // The sums of the average are read in AVERAGING only, so they are held
  // at 0 in every other phase instead of being cleared by the update that
  // enters it, which would put the direction on their enables. After an
  // overflow the loop stays frozen, so the step that overflows may add.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      averaged <= '0;
      sum_dlev <= '0;
      sum_h1   <= '0;
    end else if (phase != AVERAGING) begin
      averaged <= '0;
      sum_dlev <= '0;
      sum_h1   <= '0;
    end else if (averaging) begin
      averaged <= averaged + 7'd1;
      sum_dlev <= total_dlev_after[direction];
      sum_h1   <= total_h1_after[h1_direction];
    end

endmodule

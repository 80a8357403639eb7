// ----------------------------------------------------------------------
// rx_offset_cal.sv   Sign-sign trim search, one slicer at a time
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module rx_offset_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        begin_run,
  input  logic        settled,
  input  logic [31:0] word_data,
  input  logic [15:0] word_err,
  input  logic [15:0] cal_limit,
  output logic        trim_write,
  output logic [2:0]  trim_select,
  output logic [7:0]  trim_value,
  output logic        force_even,
  output logic        force_odd,
  output logic        force_ones,
  output logic        done,
  output logic [4:0]  timeout,
  output logic        force_fail_even,
  output logic        force_fail_odd
);

  // Slicers in search order, numbered as TRIM0 to TRIM4
  localparam logic [2:0] EVEN_UP = 3'd0;
  localparam logic [2:0] EVEN_LO = 3'd1;
  localparam logic [2:0] ODD_UP  = 3'd2;
  localparam logic [2:0] ODD_LO  = 3'd3;
  localparam logic [2:0] ERR     = 3'd4;

  localparam logic [1:0] NONE = 2'd0;
  localparam logic [1:0] UP   = 2'd1;
  localparam logic [1:0] DOWN = 2'd2;

  // Words observed while dithering, and their log2
  localparam logic [4:0] DITHER       = 5'd16;
  localparam int         DITHER_SHIFT = 4;

  logic               running;
  logic [2:0]         slicer;
  logic signed [8:0]  code;
  logic [1:0]         direction;
  logic [15:0]        clocks;
  logic               dithering;
  logic [4:0]         dithered;
  logic signed [12:0] code_sum;

  // Adder tree: a serial count of 16 bits does not fit the word clock
  // ahead of the step and the trim write
  function automatic logic [4:0] ones_in(input logic [15:0] bits);
    logic [2:0] quarter [4];
    for (int i = 0; i < 4; i++)
      quarter[i] = (3'(bits[4*i]) + 3'(bits[4*i+1])) + (3'(bits[4*i+2]) + 3'(bits[4*i+3]));
    return (5'(quarter[0]) + 5'(quarter[1])) + (5'(quarter[2]) + 5'(quarter[3]));
  endfunction

  // ----------------------------------------------------------------------
  // Observed and forced streams
  // ----------------------------------------------------------------------

  logic [15:0] even_bits, odd_bits, observed;
  logic        word_ones, word_broken;
  logic        mostly_ones, forced_broken, observed_settled;

  always_comb
    for (int i = 0; i < 16; i++) begin
      even_bits[i] = word_data[2*i];
      odd_bits[i]  = word_data[2*i+1];
    end

  always_comb
    case (slicer)
      EVEN_UP, EVEN_LO: observed = even_bits;
      ODD_UP, ODD_LO:   observed = odd_bits;
      default:          observed = word_err;
    endcase

  // Ties count as zeros
  assign word_ones = ones_in(observed) > 5'd8;

  assign word_broken = (force_odd  && odd_bits  != {16{force_ones}})
                    || (force_even && even_bits != {16{force_ones}});

  // The search acts on the word of the clock before, because the count
  // and the step do not fit one word clock together. A word seen in the
  // clock of a write belongs to the old code, so it is not taken.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mostly_ones      <= 1'b0;
      forced_broken    <= 1'b0;
      observed_settled <= 1'b0;
    end else begin
      mostly_ones      <= word_ones;
      forced_broken    <= word_broken;
      observed_settled <= settled && !trim_write && !begin_run;
    end

  // ----------------------------------------------------------------------
  // Search
  // ----------------------------------------------------------------------

  logic signed [8:0]  limit, stepped, next_code;
  logic signed [12:0] code_total;
  logic               reversal, out_of_range, over_time, last_word;

  assign limit        = slicer == ERR ? 9'sd127 : 9'sd63;
  assign stepped      = mostly_ones ? code + 9'sd1 : code - 9'sd1;
  assign reversal     = direction != NONE && (direction == UP) != mostly_ones;
  assign out_of_range = stepped > limit || stepped < -limit;
  assign over_time    = clocks >= cal_limit;
  assign last_word    = dithering && dithered == DITHER - 5'd1;
  assign code_total   = code_sum + 13'(code);

  // The search runs until its first reversal and then dithers about the
  // trip. The trim is the rounded mean of the codes the dither observed,
  // because the first reversal alone can land a code past the trip when
  // noise flips the majority there.
  always_comb
    if (last_word)
      next_code = 9'((code_total + 13'sd8) >>> DITHER_SHIFT);
    else if (out_of_range)
      next_code = code;
    else
      next_code = stepped;

  assign trim_write  = running && enable && observed_settled && !forced_broken && !over_time
                    && (dithering || reversal || !out_of_range);
  assign trim_select = slicer;
  assign trim_value  = unsigned'(8'(next_code));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running         <= 1'b0;
      done            <= 1'b0;
      slicer          <= EVEN_UP;
      code            <= '0;
      direction       <= NONE;
      clocks          <= '0;
      dithering       <= 1'b0;
      dithered        <= '0;
      code_sum        <= '0;
      timeout         <= '0;
      force_fail_even <= 1'b0;
      force_fail_odd  <= 1'b0;
    end else if (begin_run) begin
      running         <= 1'b1;
      done            <= 1'b0;
      slicer          <= EVEN_UP;
      code            <= '0;
      direction       <= NONE;
      clocks          <= '0;
      dithering       <= 1'b0;
      dithered        <= '0;
      code_sum        <= '0;
      timeout         <= '0;
      force_fail_even <= 1'b0;
      force_fail_odd  <= 1'b0;
    end else if (running && enable) begin
      clocks <= clocks + 16'd1;

      // A broken forced phase is blamed before the slicer under trim
      if (observed_settled && forced_broken) begin
        force_fail_even <= force_even;
        force_fail_odd  <= force_odd;
        running         <= 1'b0;
      end else if (over_time || (observed_settled && !dithering && !reversal && out_of_range)) begin
        timeout[slicer] <= 1'b1;
        running         <= 1'b0;
      end else if (observed_settled && last_word) begin
        code      <= '0;
        direction <= NONE;
        clocks    <= '0;
        dithering <= 1'b0;
        dithered  <= '0;
        code_sum  <= '0;
        if (slicer == ERR) begin
          running <= 1'b0;
          done    <= 1'b1;
        end else
          slicer <= slicer + 3'd1;
      end else if (observed_settled) begin
        code      <= next_code;
        direction <= mostly_ones ? UP : DOWN;
        if (dithering) begin
          dithered <= dithered + 5'd1;
          code_sum <= code_total;
        end else if (reversal)
          dithering <= 1'b1;
      end
    end

  // ----------------------------------------------------------------------
  // Forcing
  // ----------------------------------------------------------------------

  // The other phase is forced so that its decisions select the slicer
  // under trim: code -63 gives ones and picks the up slicer, +63 gives
  // zeros and picks the lo slicer.
  assign force_even = running && (slicer == ODD_UP || slicer == ODD_LO);
  assign force_odd  = running && (slicer == EVEN_UP || slicer == EVEN_LO);
  assign force_ones = slicer == EVEN_UP || slicer == ODD_UP;

endmodule

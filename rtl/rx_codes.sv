// ----------------------------------------------------------------------
// rx_codes.sv   Slicer codes from trims, h1 and dLev
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module rx_codes (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] trim_even_up,
  input  logic [7:0] trim_even_lo,
  input  logic [7:0] trim_odd_up,
  input  logic [7:0] trim_odd_lo,
  input  logic [7:0] trim_err,
  input  logic [7:0] h1,
  input  logic [7:0] dlev,
  input  logic       epoch_minus,
  input  logic       calibrating,
  input  logic       force_even,
  input  logic       force_odd,
  input  logic       force_ones,
  input  logic       restart,
  input  logic [7:0] discard,
  output logic [6:0] code_even_up,
  output logic [6:0] code_even_lo,
  output logic [6:0] code_odd_up,
  output logic [6:0] code_odd_lo,
  output logic [7:0] code_err,
  output logic [4:0] saturation,
  output logic       settled
);

  localparam int DATA_MAX = 63;
  localparam int ERR_MAX  = 127;

  // Code -63 makes a slicer decide ones, +63 zeros
  localparam logic signed [9:0] FORCE_ONES  = -10'sd63;
  localparam logic signed [9:0] FORCE_ZEROS = 10'sd63;

  // ----------------------------------------------------------------------
  // Sums and saturation
  // ----------------------------------------------------------------------

  logic signed [9:0] h1_used, dlev_used;
  logic signed [9:0] sum_even_up, sum_even_lo, sum_odd_up, sum_odd_lo, sum_err;
  logic signed [9:0] even_up, even_lo, odd_up, odd_lo, err;

  function automatic logic signed [9:0] clamp(input logic signed [9:0] value, input int limit);
    if (value > 10'(limit))
      return 10'(limit);
    else if (value < -10'(limit))
      return -10'(limit);
    else
      return value;
  endfunction

  // Sign in the top bit, 1 negative
  function automatic logic [7:0] sign_magnitude(input logic signed [9:0] value);
    logic signed [9:0] magnitude;
    magnitude = value < 0 ? -value : value;
    return {value < 0, magnitude[6:0]};
  endfunction

  // The slicer under trim sees its trim alone
  assign h1_used   = calibrating ? 10'sd0 : 10'(signed'(h1));
  assign dlev_used = calibrating ? 10'sd0 : 10'(signed'(dlev));

  assign sum_even_up = 10'(signed'(trim_even_up)) + h1_used;
  assign sum_even_lo = 10'(signed'(trim_even_lo)) - h1_used;
  assign sum_odd_up  = 10'(signed'(trim_odd_up))  + h1_used;
  assign sum_odd_lo  = 10'(signed'(trim_odd_lo))  - h1_used;
  assign sum_err     = 10'(signed'(trim_err)) + dlev_used + (epoch_minus ? -h1_used : h1_used);

  assign saturation = {clamp(sum_err,     ERR_MAX)  != sum_err,
                       clamp(sum_odd_lo,  DATA_MAX) != sum_odd_lo,
                       clamp(sum_odd_up,  DATA_MAX) != sum_odd_up,
                       clamp(sum_even_lo, DATA_MAX) != sum_even_lo,
                       clamp(sum_even_up, DATA_MAX) != sum_even_up};

  // ----------------------------------------------------------------------
  // Forcing
  // ----------------------------------------------------------------------

  logic signed [9:0] forced;

  assign forced  = force_ones ? FORCE_ONES : FORCE_ZEROS;
  assign even_up = force_even ? forced : clamp(sum_even_up, DATA_MAX);
  assign even_lo = force_even ? forced : clamp(sum_even_lo, DATA_MAX);
  assign odd_up  = force_odd  ? forced : clamp(sum_odd_up,  DATA_MAX);
  assign odd_lo  = force_odd  ? forced : clamp(sum_odd_lo,  DATA_MAX);
  assign err     = clamp(sum_err, ERR_MAX);

  // ----------------------------------------------------------------------
  // Outputs and discard
  // ----------------------------------------------------------------------

  logic [35:0] codes_next;
  logic        changing;
  logic [7:0]  remaining;
  logic [7:0]  even_up_code, even_lo_code, odd_up_code, odd_lo_code;

  assign even_up_code = sign_magnitude(even_up);
  assign even_lo_code = sign_magnitude(even_lo);
  assign odd_up_code  = sign_magnitude(odd_up);
  assign odd_lo_code  = sign_magnitude(odd_lo);

  assign codes_next = {even_up_code[7], even_up_code[5:0],
                       even_lo_code[7], even_lo_code[5:0],
                       odd_up_code[7],  odd_up_code[5:0],
                       odd_lo_code[7],  odd_lo_code[5:0],
                       sign_magnitude(err)};
  assign changing   = codes_next != {code_even_up, code_even_lo, code_odd_up, code_odd_lo, code_err};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {code_even_up, code_even_lo, code_odd_up, code_odd_lo, code_err} <= '0;
    else
      {code_even_up, code_even_lo, code_odd_up, code_odd_lo, code_err} <= codes_next;

  // The count starts on the edge at which the outputs change. The first
  // word used is the one the gearbox presents DISCARD word clocks later.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      remaining <= '0;
    else if (changing || restart)
      remaining <= discard;
    else if (remaining != 8'd0)
      remaining <= remaining - 8'd1;

  assign settled = remaining == 8'd0 && !changing && !restart;

endmodule

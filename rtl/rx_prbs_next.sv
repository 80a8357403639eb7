// ----------------------------------------------------------------------
// rx_prbs_next.sv   Next PRBS7 or PRBS31 word from history
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module rx_prbs_next (
  input  logic        prbs31,
  input  logic [30:0] history,
  output logic [31:0] word
);

  // Bit n of the stream is b[n-7] ^ b[n-6] or b[n-31] ^ b[n-28]. history
  // holds the 31 bits before the word, the latest in bit 30.
  function automatic logic [31:0] extend(input logic long, input logic [30:0] past);
    logic [62:0] stream;
    stream = {32'd0, past};
    for (int n = 31; n < 63; n++)
      stream[n] = long ? stream[n-31] ^ stream[n-28] : stream[n-7] ^ stream[n-6];
    return stream[62:31];
  endfunction

  assign word = extend(prbs31, history);

endmodule

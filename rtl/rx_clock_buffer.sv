// ----------------------------------------------------------------------
// rx_clock_buffer.sv   Kept buffer that defines the word clock
// ----------------------------------------------------------------------

`timescale 1ps/1ps

// Synthesis keeps this module and the one buffer cell it gets, so the
// generated word clock has a fixed pin behind the divider flop.
(* keep_hierarchy *)
module rx_clock_buffer (
  input  logic clk_in,
  output logic clk_out
);

  assign clk_out = clk_in;

endmodule

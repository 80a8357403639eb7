// ----------------------------------------------------------------------
// rx_prbs_gen.sv   PRBS7 and PRBS31 word generator
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module rx_prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prbs31,
  output logic [31:0] data
);

  // First words of each pattern from an all-ones seed
  localparam logic [31:0] FIRST_PRBS7  = 32'h8A18_207F;
  localparam logic [31:0] FIRST_PRBS31 = 32'h7FFF_FFFF;

  logic        prbs31_last;
  logic [31:0] next;

  rx_prbs_next next_word (
    .prbs31  (prbs31),
    .history (data[31:1]),
    .word    (next)
  );

  // A change of pattern restarts it from its seed
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prbs31_last <= 1'b0;
      data        <= FIRST_PRBS7;
    end else begin
      prbs31_last <= prbs31;
      if (prbs31 != prbs31_last)
        data <= prbs31 ? FIRST_PRBS31 : FIRST_PRBS7;
      else
        data <= next;
    end

endmodule

// ----------------------------------------------------------------------
// rx_gearbox.sv   Deserialiser words to 32-bit words
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module rx_gearbox (
  input  logic        clk2g,
  input  logic        rst2g_n,
  input  logic [7:0]  dout,
  input  logic [3:0]  eout,
  output logic        clk_word,
  input  logic        rst_word_n,
  output logic [31:0] word_data,
  output logic [15:0] word_err,
  output logic        word_last
);

  // ----------------------------------------------------------------------
  // Input stage on clk2g
  // ----------------------------------------------------------------------

  logic [1:0]  phase;
  logic        load;
  logic [11:0] capture;
  logic [35:0] collect;
  logic [47:0] held;

  // The deserialiser launches on clk2g falling, so the rising edge
  // samples the middle of its window.
  always_ff @(posedge clk2g or negedge rst2g_n)
    if (!rst2g_n) begin
      phase   <= 2'd0;
      load    <= 1'b0;
      capture <= '0;
      collect <= '0;
      held    <= '0;
    end else begin
      phase   <= phase + 2'd1;
      load    <= phase == 2'd2;
      capture <= {eout, dout};
      collect <= {capture, collect[35:12]};
      if (load)
        held <= {capture, collect};
    end

  // held changes with clk_word falling and is read on clk_word rising,
  // two clk2g cycles away on either side. load is the registered decode
  // of phase 3, so its 48 flops see a flop output, not a comparator.
  rx_clock_buffer word_clock_buffer (
    .clk_in  (phase[1]),
    .clk_out (clk_word)
  );

  // ----------------------------------------------------------------------
  // Word register on clk_word
  // ----------------------------------------------------------------------

  logic [31:0] data_next;
  logic [15:0] err_next;

  always_comb
    for (int slot = 0; slot < 4; slot++) begin
      data_next[8*slot +: 8] = held[12*slot +: 8];
      err_next[4*slot +: 4]  = held[12*slot + 8 +: 4];
    end

  always_ff @(posedge clk_word or negedge rst_word_n)
    if (!rst_word_n) begin
      word_data <= '0;
      word_err  <= '0;
      word_last <= 1'b0;
    end else begin
      word_data <= data_next;
      word_err  <= err_next;
      word_last <= word_data[31];
    end

endmodule

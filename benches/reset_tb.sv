// ----------------------------------------------------------------------
// reset_tb.sv   Unknown outputs of rx_logic after reset
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module reset_tb;

  localparam int RESET_CYCLES = 16;
  localparam int WORD_CLOCKS  = 64;
  localparam int HALF_PERIOD  = 250;

  logic        clk2g;
  logic        rst_n;
  logic [7:0]  dout;
  logic [3:0]  eout;
  logic        psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;

  logic        clk_word;
  logic [31:0] rx_data, prbs_data, prdata;
  logic        cal, pready, pslverr;
  logic [6:0]  code_even_up, code_even_lo, code_odd_up, code_odd_lo;
  logic [7:0]  code_err;

  rx_logic dut (.*);

  int unknown_total;

  // ----------------------------------------------------------------------
  // Counting
  // ----------------------------------------------------------------------

  task automatic count(input string name, input logic [31:0] value, input int width);
    int unknown;
    unknown = 0;
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        unknown++;
    if (unknown != 0)
      $display("unknown bits: %0d in %s", unknown, name);
    unknown_total += unknown;
  endtask

  task automatic count_ports(input string when);
    count({"clk_word ", when},     32'(clk_word),     1);
    count({"rx_data ", when},      rx_data,           32);
    count({"prbs_data ", when},    prbs_data,         32);
    count({"cal ", when},          32'(cal),          1);
    count({"code_even_up ", when}, 32'(code_even_up), 7);
    count({"code_even_lo ", when}, 32'(code_even_lo), 7);
    count({"code_odd_up ", when},  32'(code_odd_up),  7);
    count({"code_odd_lo ", when},  32'(code_odd_lo),  7);
    count({"code_err ", when},     32'(code_err),     8);
    count({"prdata ", when},       prdata,            32);
    count({"pready ", when},       32'(pready),       1);
    count({"pslverr ", when},      32'(pslverr),      1);
  endtask

  // APB3 read: set-up phase, then access phase with pready high
  task automatic read_register(input logic [7:0] address);
    @(negedge clk_word);
    psel    = 1'b1;
    pwrite  = 1'b0;
    paddr   = address;
    penable = 1'b0;
    @(negedge clk_word);
    penable = 1'b1;
    @(posedge clk_word);
    #1;
    count($sformatf("read of offset 0x%02h", address), prdata, 32);
    count($sformatf("pready at offset 0x%02h", address), 32'(pready), 1);
    count($sformatf("pslverr at offset 0x%02h", address), 32'(pslverr), 1);
    @(negedge clk_word);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  initial begin
    clk2g = 1'b0;
    forever #HALF_PERIOD clk2g = ~clk2g;
  end

  initial begin
    unknown_total = 0;
    rst_n   = 1'b0;
    dout    = 8'hA5;
    eout    = 4'h6;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 8'h00;
    pwdata  = 32'h0;

    repeat (RESET_CYCLES) @(negedge clk2g);
    rst_n = 1'b1;

    repeat (WORD_CLOCKS) @(posedge clk_word);
    #1;
    count_ports("after reset");

    for (int offset = 'h00; offset <= 'h3C; offset += 4)
      read_register(8'(offset));

    $display("unknown_outputs = %0d", unknown_total);
    $display("reset bench finished");
    $finish;
  end

  // Guard against a word clock that never starts
  initial begin
    #(2 * HALF_PERIOD * (RESET_CYCLES + 8 * WORD_CLOCKS + 8 * 64));
    $display("reset bench timed out");
    $fatal(1);
  end

endmodule

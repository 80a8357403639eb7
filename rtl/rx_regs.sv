// ----------------------------------------------------------------------
// rx_regs.sv   APB3 register block
// ----------------------------------------------------------------------

`timescale 1ps/1ps

// DISCARD's reset covers about twice the code delay measured on the lane:
// 7.6 ns of DAC settling at ss, the deserialiser and 3.25 ns of gearbox.
module rx_regs #(
  parameter logic [7:0] DISCARD_RESET = 8'd12
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        start,
  output logic        prbs31,
  output logic        override,
  output logic        freeze,
  output logic        loopback,
  output logic        data_live,
  output logic        minus_first,
  output logic [15:0] cal_limit,
  output logic [15:0] adapt_limit,
  output logic [15:0] live_limit,
  output logic [15:0] check_limit,
  output logic [7:0]  discard,
  output logic [7:0]  dlev_min,
  output logic        prbs_clear,

  output logic [7:0]  h1,
  output logic [7:0]  dlev,
  output logic [7:0]  trim_even_up,
  output logic [7:0]  trim_even_lo,
  output logic [7:0]  trim_odd_up,
  output logic [7:0]  trim_odd_lo,
  output logic [7:0]  trim_err,
  input  logic        trim_write,
  input  logic [2:0]  trim_select,
  input  logic [7:0]  trim_value,
  input  logic        lms_write,
  input  logic [7:0]  lms_h1,
  input  logic [7:0]  lms_dlev,

  input  logic [2:0]  state,
  input  logic [10:0] flags,
  input  logic        prbs_lock,
  input  logic [15:0] prbs_errors,
  input  logic [31:0] train_clocks
);

  // ----------------------------------------------------------------------
  // Address map
  // ----------------------------------------------------------------------

  localparam logic [7:0] CTRL         = 8'h00;
  localparam logic [7:0] STATUS       = 8'h04;
  localparam logic [7:0] CAL_LIMIT    = 8'h08;
  localparam logic [7:0] ADAPT_LIMIT  = 8'h0C;
  localparam logic [7:0] H1_DLEV      = 8'h10;
  localparam logic [7:0] TRIM0        = 8'h14;
  localparam logic [7:0] TRIM1        = 8'h18;
  localparam logic [7:0] TRIM2        = 8'h1C;
  localparam logic [7:0] TRIM3        = 8'h20;
  localparam logic [7:0] TRIM4        = 8'h24;
  localparam logic [7:0] PRBS_ERRORS  = 8'h28;
  localparam logic [7:0] TRAIN_CLOCKS = 8'h2C;
  localparam logic [7:0] LIVE_LIMIT   = 8'h30;
  localparam logic [7:0] DISCARD      = 8'h34;
  localparam logic [7:0] DLEV_MIN     = 8'h38;
  localparam logic [7:0] CHECK_LIMIT  = 8'h3C;

  localparam logic [2:0] READY = 3'd5;

  logic write, read;
  logic ready;

  assign write   = psel && penable && pwrite;
  assign read    = psel && !pwrite;
  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign ready   = state == READY;

  // A start is taken only without override, whose codes it would clear
  assign start      = write && paddr == CTRL && pwdata[0] && !pwdata[2];
  assign prbs_clear = write && paddr == PRBS_ERRORS;

  // ----------------------------------------------------------------------
  // Control and limits
  // ----------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {minus_first, data_live, loopback, freeze, override, prbs31} <= '0;
      cal_limit   <= 16'd4096;
      adapt_limit <= 16'd32768;
      live_limit  <= 16'd16384;
      check_limit <= 16'd1024;
      discard     <= DISCARD_RESET;
      dlev_min    <= 8'd16;
    end else if (write)
      case (paddr)
        CTRL:        {minus_first, data_live, loopback, freeze, override, prbs31} <= pwdata[6:1];
        CAL_LIMIT:   cal_limit   <= pwdata[15:0];
        ADAPT_LIMIT: adapt_limit <= pwdata[15:0];
        LIVE_LIMIT:  live_limit  <= pwdata[15:0];
        CHECK_LIMIT: check_limit <= pwdata[15:0];
        DISCARD:     discard     <= pwdata[7:0];
        DLEV_MIN:    dlev_min    <= pwdata[7:0];
        default: ;
      endcase

  // ----------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------

  // Software writes the codes only under override, the loops only without
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {h1, dlev} <= '0;
      {trim_even_up, trim_even_lo, trim_odd_up, trim_odd_lo, trim_err} <= '0;
    end else if (start) begin
      {h1, dlev} <= '0;
      {trim_even_up, trim_even_lo, trim_odd_up, trim_odd_lo, trim_err} <= '0;
    end else if (override) begin
      if (write)
        case (paddr)
          H1_DLEV: {dlev, h1} <= {pwdata[23:16], pwdata[7:0]};
          TRIM0:   trim_even_up <= pwdata[7:0];
          TRIM1:   trim_even_lo <= pwdata[7:0];
          TRIM2:   trim_odd_up  <= pwdata[7:0];
          TRIM3:   trim_odd_lo  <= pwdata[7:0];
          TRIM4:   trim_err     <= pwdata[7:0];
          default: ;
        endcase
    end else begin
      if (lms_write)
        {dlev, h1} <= {lms_dlev, lms_h1};
      if (trim_write)
        case (trim_select)
          3'd0:    trim_even_up <= trim_value;
          3'd1:    trim_even_lo <= trim_value;
          3'd2:    trim_odd_up  <= trim_value;
          3'd3:    trim_odd_lo  <= trim_value;
          default: trim_err     <= trim_value;
        endcase
    end

  // ----------------------------------------------------------------------
  // Read back
  // ----------------------------------------------------------------------

  always_comb begin
    prdata = '0;
    if (read)
      case (paddr)
        CTRL:         prdata[6:0]   = {minus_first, data_live, loopback, freeze, override, prbs31, 1'b0};
        STATUS:       prdata[16:0]  = {prbs_lock, flags, ready, 1'b0, state};
        CAL_LIMIT:    prdata[15:0]  = cal_limit;
        ADAPT_LIMIT:  prdata[15:0]  = adapt_limit;
        H1_DLEV:      prdata[23:0]  = {dlev, 8'd0, h1};
        TRIM0:        prdata[7:0]   = trim_even_up;
        TRIM1:        prdata[7:0]   = trim_even_lo;
        TRIM2:        prdata[7:0]   = trim_odd_up;
        TRIM3:        prdata[7:0]   = trim_odd_lo;
        TRIM4:        prdata[7:0]   = trim_err;
        PRBS_ERRORS:  prdata[15:0]  = prbs_errors;
        TRAIN_CLOCKS: prdata        = ready && flags == '0 ? train_clocks : 32'd0;
        LIVE_LIMIT:   prdata[15:0]  = live_limit;
        DISCARD:      prdata[7:0]   = discard;
        DLEV_MIN:     prdata[7:0]   = dlev_min;
        CHECK_LIMIT:  prdata[15:0]  = check_limit;
        default: ;
      endcase
  end

endmodule

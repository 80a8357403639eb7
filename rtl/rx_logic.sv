// ----------------------------------------------------------------------
// rx_logic.sv   Receiver logic, top level
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module rx_logic (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [7:0]  dout,
  input  logic [3:0]  eout,
  output logic        clk_word,
  output logic [31:0] rx_data,
  output logic [31:0] prbs_data,
  output logic        cal,
  output logic [6:0]  code_even_up,
  output logic [6:0]  code_even_lo,
  output logic [6:0]  code_odd_up,
  output logic [6:0]  code_odd_lo,
  output logic [7:0]  code_err,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  // ----------------------------------------------------------------------
  // Clocks and resets
  // ----------------------------------------------------------------------

  logic rst2g_n, rst_word_n;

  rx_reset_sync reset_2g (
    .clk        (clk2g),
    .rst_n      (rst_n),
    .rst_sync_n (rst2g_n)
  );

  rx_reset_sync reset_word (
    .clk        (clk_word),
    .rst_n      (rst_n),
    .rst_sync_n (rst_word_n)
  );

  // ----------------------------------------------------------------------
  // Gearbox
  // ----------------------------------------------------------------------

  logic [15:0] word_err;
  logic        word_last;

  rx_gearbox gearbox (
    .clk2g      (clk2g),
    .rst2g_n    (rst2g_n),
    .dout       (dout),
    .eout       (eout),
    .clk_word   (clk_word),
    .rst_word_n (rst_word_n),
    .word_data  (rx_data),
    .word_err   (word_err),
    .word_last  (word_last)
  );

  // ----------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------

  logic        start, prbs31, override, freeze, loopback, data_live, minus_first;
  logic [15:0] cal_limit, adapt_limit, live_limit, check_limit;
  logic [7:0]  discard, dlev_min;
  logic        prbs_clear;
  logic [7:0]  h1, dlev;
  logic [7:0]  trim_even_up, trim_even_lo, trim_odd_up, trim_odd_lo, trim_err;
  logic        trim_write;
  logic [2:0]  trim_select;
  logic [7:0]  trim_value;
  logic        lms_write;
  logic [7:0]  lms_h1, lms_dlev;
  logic [2:0]  state;
  logic [10:0] flags;
  logic        prbs_lock;
  logic [15:0] prbs_errors;
  logic [31:0] train_clocks;

  rx_regs regs (
    .clk          (clk_word),
    .rst_n        (rst_word_n),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .pslverr      (pslverr),
    .start        (start),
    .prbs31       (prbs31),
    .override     (override),
    .freeze       (freeze),
    .loopback     (loopback),
    .data_live    (data_live),
    .minus_first  (minus_first),
    .cal_limit    (cal_limit),
    .adapt_limit  (adapt_limit),
    .live_limit   (live_limit),
    .check_limit  (check_limit),
    .discard      (discard),
    .dlev_min     (dlev_min),
    .prbs_clear   (prbs_clear),
    .h1           (h1),
    .dlev         (dlev),
    .trim_even_up (trim_even_up),
    .trim_even_lo (trim_even_lo),
    .trim_odd_up  (trim_odd_up),
    .trim_odd_lo  (trim_odd_lo),
    .trim_err     (trim_err),
    .trim_write   (trim_write),
    .trim_select  (trim_select),
    .trim_value   (trim_value),
    .lms_write    (lms_write),
    .lms_h1       (lms_h1),
    .lms_dlev     (lms_dlev),
    .state        (state),
    .flags        (flags),
    .prbs_lock    (prbs_lock),
    .prbs_errors  (prbs_errors),
    .train_clocks (train_clocks)
  );

  // ----------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------

  logic       calibrating, adapt, track;
  logic       begin_cal, begin_adapt, begin_check, restart;
  logic       cal_done, force_fail_even, force_fail_odd;
  logic [4:0] cal_timeout;
  logic       lms_converged, lms_saturated;

  rx_sequencer sequencer (
    .clk             (clk_word),
    .rst_n           (rst_word_n),
    .start           (start),
    .data_live       (data_live),
    .freeze          (freeze),
    .live_limit      (live_limit),
    .adapt_limit     (adapt_limit),
    .check_limit     (check_limit),
    .cal_done        (cal_done),
    .cal_timeout     (cal_timeout),
    .force_fail_even (force_fail_even),
    .force_fail_odd  (force_fail_odd),
    .lms_converged   (lms_converged),
    .lms_saturated   (lms_saturated),
    .prbs_lock       (prbs_lock),
    .state           (state),
    .cal             (cal),
    .calibrating     (calibrating),
    .adapt           (adapt),
    .track           (track),
    .begin_cal       (begin_cal),
    .begin_adapt     (begin_adapt),
    .begin_check     (begin_check),
    .restart         (restart),
    .flags           (flags),
    .train_clocks    (train_clocks)
  );

  // ----------------------------------------------------------------------
  // Offset calibration and LMS
  // ----------------------------------------------------------------------

  logic       settled;
  logic       force_even, force_odd, force_ones;
  logic       epoch_minus;
  logic [4:0] saturation;

  rx_offset_cal offset_cal (
    .clk             (clk_word),
    .rst_n           (rst_word_n),
    .enable          (calibrating),
    .begin_run       (begin_cal),
    .settled         (settled),
    .word_data       (rx_data),
    .word_err        (word_err),
    .cal_limit       (cal_limit),
    .trim_write      (trim_write),
    .trim_select     (trim_select),
    .trim_value      (trim_value),
    .force_even      (force_even),
    .force_odd       (force_odd),
    .force_ones      (force_ones),
    .done            (cal_done),
    .timeout         (cal_timeout),
    .force_fail_even (force_fail_even),
    .force_fail_odd  (force_fail_odd)
  );

  rx_lms lms (
    .clk         (clk_word),
    .rst_n       (rst_word_n),
    .begin_run   (begin_adapt),
    .adapt       (adapt),
    .track       (track),
    .settled     (settled),
    .word_data   (rx_data),
    .word_err    (word_err),
    .word_last   (word_last),
    .minus_first (minus_first),
    .dlev_min    (dlev_min),
    .h1          (h1),
    .dlev        (dlev),
    .saturation  (saturation),
    .write       (lms_write),
    .h1_value    (lms_h1),
    .dlev_value  (lms_dlev),
    .epoch_minus (epoch_minus),
    .converged   (lms_converged),
    .saturated   (lms_saturated)
  );

  // ----------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------

  rx_codes codes (
    .clk          (clk_word),
    .rst_n        (rst_word_n),
    .trim_even_up (trim_even_up),
    .trim_even_lo (trim_even_lo),
    .trim_odd_up  (trim_odd_up),
    .trim_odd_lo  (trim_odd_lo),
    .trim_err     (trim_err),
    .h1           (h1),
    .dlev         (dlev),
    .epoch_minus  (epoch_minus),
    .calibrating  (calibrating),
    .force_even   (force_even),
    .force_odd    (force_odd),
    .force_ones   (force_ones),
    .restart      (restart),
    .discard      (discard),
    .code_even_up (code_even_up),
    .code_even_lo (code_even_lo),
    .code_odd_up  (code_odd_up),
    .code_odd_lo  (code_odd_lo),
    .code_err     (code_err),
    .saturation   (saturation),
    .settled      (settled)
  );

  // ----------------------------------------------------------------------
  // PRBS
  // ----------------------------------------------------------------------

  rx_prbs_gen prbs_gen (
    .clk    (clk_word),
    .rst_n  (rst_word_n),
    .prbs31 (prbs31),
    .data   (prbs_data)
  );

  rx_prbs_check prbs_check (
    .clk     (clk_word),
    .rst_n   (rst_word_n),
    .prbs31  (prbs31),
    .data    (loopback ? prbs_data : rx_data),
    .restart (begin_check),
    .clear   (prbs_clear),
    .lock    (prbs_lock),
    .errors  (prbs_errors)
  );

endmodule

// ----------------------------------------------------------------------
// rx_sequencer.sv   Bring-up states, time-outs and flags
// ----------------------------------------------------------------------

`timescale 1ps/1ps

module rx_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        data_live,
  input  logic        freeze,
  input  logic [15:0] live_limit,
  input  logic [15:0] adapt_limit,
  input  logic [15:0] check_limit,
  input  logic        cal_done,
  input  logic [4:0]  cal_timeout,
  input  logic        force_fail_even,
  input  logic        force_fail_odd,
  input  logic        lms_converged,
  input  logic        lms_saturated,
  input  logic        prbs_lock,
  output logic [2:0]  state,
  output logic        cal,
  output logic        calibrating,
  output logic        adapt,
  output logic        track,
  output logic        begin_cal,
  output logic        begin_adapt,
  output logic        begin_check,
  output logic        restart,
  output logic [10:0] flags,
  output logic [31:0] train_clocks
);

  localparam logic [2:0] IDLE      = 3'd0;
  localparam logic [2:0] CAL       = 3'd1;
  localparam logic [2:0] LIVE_WAIT = 3'd2;
  localparam logic [2:0] ADAPT     = 3'd3;
  localparam logic [2:0] CHECK     = 3'd4;
  localparam logic [2:0] READY     = 3'd5;
  localparam logic [2:0] FAILED    = 3'd6;

  // Flags in STATUS order from bit 5
  localparam int LIVE_TIMEOUT  = 7;
  localparam int ADAPT_TIMEOUT = 8;
  localparam int SATURATION    = 9;
  localparam int CHECK_TIMEOUT = 10;

  logic [2:0]  state_next;
  logic [10:0] flags_next;
  logic [15:0] waited;
  logic        cal_failed, training;

  assign cal_failed = cal_timeout != '0 || force_fail_even || force_fail_odd;
  assign training   = state == CAL || state == LIVE_WAIT || state == ADAPT || state == CHECK;

  // ----------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------

  always_comb begin
    state_next = state;
    flags_next = flags;

    case (state)
      CAL:
        if (cal_failed) begin
          state_next      = FAILED;
          flags_next[6:0] = {force_fail_odd, force_fail_even, cal_timeout};
        end else if (cal_done)
          state_next = LIVE_WAIT;

      LIVE_WAIT:
        if (data_live)
          state_next = ADAPT;
        else if (waited >= live_limit) begin
          state_next               = FAILED;
          flags_next[LIVE_TIMEOUT] = 1'b1;
        end

      ADAPT:
        if (lms_saturated) begin
          state_next             = FAILED;
          flags_next[SATURATION] = 1'b1;
        end else if (lms_converged)
          state_next = CHECK;
        else if (waited >= adapt_limit) begin
          state_next                = FAILED;
          flags_next[ADAPT_TIMEOUT] = 1'b1;
        end

      CHECK:
        if (prbs_lock)
          state_next = READY;
        else if (waited >= check_limit) begin
          state_next                = FAILED;
          flags_next[CHECK_TIMEOUT] = 1'b1;
        end

      READY:
        if (lms_saturated) begin
          state_next             = FAILED;
          flags_next[SATURATION] = 1'b1;
        end

      default: ;
    endcase

    if (start) begin
      state_next = CAL;
      flags_next = '0;
    end
  end

  // ----------------------------------------------------------------------
  // State, wait count and training time
  // ----------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      flags        <= '0;
      waited       <= '0;
      train_clocks <= '0;
      cal          <= 1'b0;
    end else begin
      state <= state_next;
      flags <= flags_next;
      cal   <= state_next == CAL;

      if (start || state_next != state)
        waited <= '0;
      else if (waited != 16'hFFFF)
        waited <= waited + 16'd1;

      if (start)
        train_clocks <= '0;
      else if (training && train_clocks != 32'hFFFF_FFFF)
        train_clocks <= train_clocks + 32'd1;
    end

  // The loops restart on the edge that enters their state, so that no
  // result of an earlier run is seen in its first cycle.
  assign begin_cal   = start;
  assign begin_adapt = state_next == ADAPT && state != ADAPT;
  assign begin_check = state_next == CHECK && state != CHECK;

  // Every change of state drops the words that follow, as a code change does
  assign restart     = start || state_next != state;
  assign calibrating = state == CAL;
  assign adapt       = state == ADAPT;
  assign track       = state == READY && !freeze;

endmodule

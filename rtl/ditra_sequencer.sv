// Start-up sequencer and band search
//
// From reset, an ndiv write, a rise of enable or a relock, the loop is held
// with the pump off and the filter preset, then a five-step binary search
// counts fb_clk over 64 reference cycles per band and keeps the band whose
// count is nearest 64. When the two candidates tie, both are counted again
// over 128 cycles and the nearer is kept, or the lower one on a second tie.
// A count window in which one reference cycle adds more than 3 fb_clk edges
// is refused and counted again. The last band is set while the filter bypass
// is still on, the bypass is released two cycles after the band output moves,
// and the pump then started; the loop runs until the next restart. A refused
// end band stops here with cal_fail set, after one more search under
// auto_relock, and an N outside 13 to 20 sets cal_fail at once. The first
// settle after reset or a rise of enable is four times the usual length,
// since the oscillator's current chain has only just been powered.
`timescale 1ns / 1ps
`default_nettype none

module ditra_sequencer #(
  parameter int COUNT_BITS = 9
) (
  input  wire                  clk,
  input  wire                  rst_n,
  input  wire                  enable,
  input  wire                  restart,
  input  wire                  lost,
  input  wire                  ref_lost,
  input  wire                  auto_relock,
  input  wire                  band_override,
  input  wire [4:0]            ndiv,
  input  wire [COUNT_BITS-1:0] fb_total,
  output logic [4:0]           band_search,
  output logic                 running,
  output logic                 cp_en,
  output logic                 pfd_rst,
  output logic                 preset,
  output logic                 filt_byp,
  output logic                 cal_fail
);

  localparam int SETTLE_CYCLES    = 32;
  localparam int WAKE_CYCLES      = 128;
  localparam int BAND_WAIT_CYCLES = 8;
  localparam int COUNT_CYCLES     = 64;
  localparam int LONG_CYCLES      = 128;
  localparam int FILTER_CYCLES    = 16;
  // band_search moves as LAST_BAND begins and the band output flop a cycle
  // later, so three cycles here let filt_byp fall two cycles after the band
  // output has stepped, and the band step settles with the bypass on
  localparam int LAST_BAND_CYCLES = 3;
  localparam int TARGET           = 64;
  localparam int ACCEPT_ERROR     = 2;
  // The search never sees fb_clk above 133 MHz, 2.7 edges a cycle, so more
  // than 3 in one cycle means the reference stopped inside the window.
  localparam int STEP_LIMIT       = 3;
  localparam int REFUSE_LIMIT     = 4;
  localparam logic [4:0] MID_BAND = 5'd16;

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    BAND_WAIT,
    BAND_COUNT,
    PICK,
    EXTEND,
    LAST_BAND,
    FILTER,
    RUN,
    FAILED,
    STOPPED
  } state_t;

  state_t state, state_next;

  logic [6:0]            timer;
  logic                  waking;
  logic [2:0]            trial_bit;
  logic [4:0]            result;
  logic                  recount;
  logic                  tie_break;
  logic [COUNT_BITS-1:0] count_mark;
  logic [COUNT_BITS-1:0] count_low;
  logic [COUNT_BITS-1:0] count_high;
  logic                  low_valid;
  logic                  high_valid;
  logic                  tie_other;
  logic                  retried;
  logic [COUNT_BITS-1:0] total_last;
  logic                  refused;
  logic [1:0]            refusals;

  // band count and its distance from the target
  logic [COUNT_BITS-1:0] band_count;
  logic [COUNT_BITS-1:0] target;
  logic [COUNT_BITS-1:0] accept_error;
  logic [COUNT_BITS-1:0] error_low;
  logic [COUNT_BITS-1:0] error_high;
  logic                  band_slow;
  logic                  tie;
  logic                  take_high;
  logic                  on_low;
  logic [COUNT_BITS-1:0] error_pick;

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count,
                                                     input logic [COUNT_BITS-1:0] aim);
    distance = count >= aim ? count - aim : aim - count;
  endfunction

  logic [4:0] result_next;

  // the tie-break counts run twice as long, so the target and limit double
  assign target       = tie_break ? COUNT_BITS'(2 * TARGET) : COUNT_BITS'(TARGET);
  assign accept_error = tie_break ? COUNT_BITS'(2 * ACCEPT_ERROR) : COUNT_BITS'(ACCEPT_ERROR);

  assign band_count  = fb_total - count_mark;
  assign band_slow   = band_count < COUNT_BITS'(TARGET);
  assign result_next = band_slow ? band_search : result;
  assign error_low   = distance(count_low, target);
  assign error_high  = distance(count_high, target);
  assign tie         = high_valid && error_high == error_low;
  assign take_high   = high_valid && error_high < error_low;
  assign error_pick  = take_high ? error_high : error_low;
  assign on_low      = band_search == result;

  // window refusal, from the fb_clk edges each reference cycle adds
  logic step_large;
  logic window_bad;
  logic refusals_spent;

  assign step_large     = fb_total - total_last > COUNT_BITS'(STEP_LIMIT);
  assign window_bad     = refused || step_large;
  assign refusals_spent = refusals == 2'(REFUSE_LIMIT - 1);

  logic timer_done;
  always_comb
    case (state)
      SETTLE:     timer_done = timer == (waking ? 7'(WAKE_CYCLES - 1) : 7'(SETTLE_CYCLES - 1));
      BAND_WAIT:  timer_done = timer == 7'(BAND_WAIT_CYCLES - 1);
      BAND_COUNT: timer_done = timer == (tie_break ? 7'(LONG_CYCLES - 1) : 7'(COUNT_CYCLES - 1));
      EXTEND:     timer_done = timer == 7'(LONG_CYCLES - COUNT_CYCLES - 2);
      LAST_BAND:  timer_done = timer == 7'(LAST_BAND_CYCLES - 1);
      FILTER:     timer_done = timer == 7'(FILTER_CYCLES - 1);
      default:    timer_done = 1'b0;
    endcase

  logic ndiv_valid;
  assign ndiv_valid = ndiv >= 5'd13 && ndiv <= 5'd20;

  // next state
  logic retry;

  always_comb begin
    state_next = state;
    retry      = 1'b0;

    case (state)
      IDLE:
        state_next = SETTLE;

      SETTLE:
        if (timer_done) begin
          if (!ndiv_valid)
            state_next = FAILED;
          else if (band_override)
            state_next = FILTER;
          else
            state_next = BAND_WAIT;
        end

      BAND_WAIT:
        if (timer_done)
          state_next = BAND_COUNT;

      BAND_COUNT:
        if (timer_done) begin
          if (window_bad && refusals_spent)
            state_next = FAILED;
          else if (window_bad)
            state_next = BAND_WAIT;
          else if (tie_break ? tie_other : recount || (trial_bit == 3'd0 && (low_valid || band_slow)))
            state_next = PICK;
          else
            state_next = BAND_WAIT;
        end

      PICK:
        if (tie && !tie_break)
          state_next = EXTEND;
        else if (error_pick <= accept_error)
          state_next = LAST_BAND;
        else
          state_next = FAILED;

      EXTEND:
        if (timer_done && window_bad && refusals_spent)
          state_next = FAILED;
        else if (timer_done)
          state_next = BAND_WAIT;

      LAST_BAND:
        if (timer_done)
          state_next = FILTER;

      FILTER:
        if (timer_done)
          state_next = RUN;

      default: ;
    endcase

    // A failed search runs once more under auto_relock before cal_fail
    // stands. A bad N fails from SETTLE and is not retried.
    retry = state_next == FAILED && state != FAILED && state != SETTLE
            && auto_relock && !retried;
    if (retry)
      state_next = IDLE;

    // restarts and stops override the steps above
    if (ref_lost && !auto_relock)
      state_next = STOPPED;
    if ((lost || ref_lost) && auto_relock)
      state_next = IDLE;
    if (restart || !enable)
      state_next = IDLE;
  end

  // search registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      waking      <= 1'b1;
      trial_bit   <= 3'd4;
      result      <= '0;
      recount     <= 1'b0;
      tie_break   <= 1'b0;
      band_search <= MID_BAND;
      count_mark  <= '0;
      count_low   <= '0;
      count_high  <= '0;
      low_valid   <= 1'b0;
      high_valid  <= 1'b0;
      tie_other   <= 1'b0;
      retried     <= 1'b0;
      total_last  <= '0;
      refused     <= 1'b0;
      refusals    <= '0;
      cal_fail    <= 1'b0;
    end else begin
      state      <= state_next;
      timer      <= state_next != state ? '0 : timer + 1'b1;
      total_last <= fb_total;

      if (restart || !enable || lost || ref_lost)
        retried <= 1'b0;
      else if (retry)
        retried <= 1'b1;

      // The tail current settles 1.5 to 1.7 us after pd falls, so the long
      // settle covers every start that may follow a power-down. It holds
      // through a restart until one long settle has run to its end.
      if (!enable)
        waking <= 1'b1;
      else if (state == SETTLE && timer_done)
        waking <= 1'b0;

      // A window runs from its mark through BAND_COUNT, and on through PICK
      // and EXTEND in a tie-break, so a large step in any of them refuses it.
      if (state_next == BAND_COUNT && state != BAND_COUNT) begin
        count_mark <= fb_total;
        refused    <= 1'b0;
      end else if ((state == BAND_COUNT || state == PICK || state == EXTEND) && step_large)
        refused <= 1'b1;

      if ((state == BAND_COUNT || state == EXTEND) && timer_done && window_bad && !refusals_spent)
        refusals <= refusals + 1'b1;

      case (state_next)
        IDLE: begin
          trial_bit   <= 3'd4;
          result      <= '0;
          recount     <= 1'b0;
          tie_break   <= 1'b0;
          band_search <= MID_BAND;
          low_valid   <= 1'b0;
          high_valid  <= 1'b0;
          tie_other   <= 1'b0;
          refusals    <= '0;
          cal_fail    <= 1'b0;
        end
        FAILED:
          cal_fail <= 1'b1;
        default: ;
      endcase

      // One trial per pass, from bit 4 down. A slow band keeps its bit and
      // becomes the lower candidate, a fast one is the upper candidate. Every
      // fast trial is result + 1 by the end, so only band 0 can be left
      // uncounted, and it is counted once more below.
      if (state == BAND_COUNT && timer_done && !window_bad && state_next != IDLE && !tie_break) begin
        if (recount) begin
          count_low <= band_count;
          low_valid <= 1'b1;
        end else begin
          if (band_slow) begin
            count_low <= band_count;
            low_valid <= 1'b1;
          end else begin
            count_high <= band_count;
            high_valid <= 1'b1;
          end

          result <= result_next;
          if (trial_bit != 3'd0) begin
            trial_bit   <= trial_bit - 1'b1;
            band_search <= result_next | (5'd1 << (trial_bit - 1'b1));
          end else if (!low_valid && !band_slow) begin
            recount     <= 1'b1;
            band_search <= 5'd0;
          end
        end
      end

      // Tie-break. The band in use at the end of the search is always one of
      // the two candidates, and its count goes on from the same mark, so
      // PICK's cycle belongs to the window and EXTEND is one cycle short of
      // 64. The other candidate is then counted over 128 cycles as well. A
      // refused window is counted again on the same band over 128 cycles.
      if (state == PICK && state_next == EXTEND)
        tie_break <= 1'b1;

      if (tie_break && timer_done && (state == EXTEND || state == BAND_COUNT)
          && !window_bad && state_next != IDLE) begin
        if (on_low)
          count_low <= band_count;
        else
          count_high <= band_count;
        if (!tie_other) begin
          band_search <= on_low ? result + 1'b1 : result;
          tie_other   <= 1'b1;
        end
      end

      if (state == PICK && state_next != IDLE && state_next != EXTEND)
        band_search <= take_high ? result + 1'b1 : result;
    end

  assign running = cp_en;

  // analog controls, registered so they never glitch
  logic pfd_hold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cp_en    <= 1'b0;
      pfd_hold <= 1'b1;
      preset   <= 1'b1;
      filt_byp <= 1'b1;
    end else begin
      cp_en    <= state_next == RUN;
      pfd_hold <= state_next != RUN;
      preset   <= state_next != RUN;
      filt_byp <= !(state_next == FILTER || state_next == RUN);
    end

  // pfd_rst is released half a cycle after the pump starts, on the falling edge
  // of ref_clk. Released just after a rising edge, it would hide that reference
  // edge, and a feedback edge lagging by a few ns would reach the PFD first and
  // read as an 18 ns lead. Midway between edges, any error under 10 ns pairs
  // the right way.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      pfd_rst <= 1'b1;
    else
      pfd_rst <= pfd_hold;

endmodule

`default_nettype wire

// Lock and loss-of-lock detection
//
// While the pump runs, fb_clk is counted over back-to-back windows of 32
// reference cycles. Lock is declared at the end of a window in which ph_in
// was high on all 32 cycles and the count was within one of 32. Once locked,
// 4 consecutive cycles of ph_out or a window count off by 2 or more give a
// one-cycle loss event and clear lock.
`timescale 1ns / 1ps
`default_nettype none

module ditra_lock_detect #(
  parameter int COUNT_BITS = 9
) (
  input  wire                  clk,
  input  wire                  rst_n,
  input  wire                  active,
  input  wire                  ph_in,
  input  wire                  ph_out,
  input  wire [COUNT_BITS-1:0] fb_total,
  output logic                 lock,
  output logic                 lost
);

  localparam int WINDOW_CYCLES  = 32;
  localparam int PH_IN_CYCLES   = 32;
  localparam int PH_OUT_CYCLES  = 4;
  localparam int LOCK_ERROR     = 1;
  localparam int LOST_ERROR     = 2;

  logic [4:0]            window_cycle;
  logic [COUNT_BITS-1:0] window_mark;
  logic [5:0]            ph_in_run;
  logic [1:0]            ph_out_run;

  // Count over the window ending this cycle. In lock the two clocks have one
  // frequency and their edges meet at the synchroniser, so 31 and 33 are
  // normal readings.
  logic                  window_end;
  logic [COUNT_BITS-1:0] window_count;
  logic [COUNT_BITS-1:0] window_error;

  assign window_end   = active && window_cycle == 5'(WINDOW_CYCLES - 1);
  assign window_count = fb_total - window_mark;
  assign window_error = window_count >= COUNT_BITS'(WINDOW_CYCLES)
                        ? window_count - COUNT_BITS'(WINDOW_CYCLES)
                        : COUNT_BITS'(WINDOW_CYCLES) - window_count;

  // streaks including this cycle
  logic [5:0] ph_in_run_next;
  logic       ph_out_long;
  logic       lock_seen;

  assign ph_in_run_next = !ph_in ? '0
                          : ph_in_run == 6'(PH_IN_CYCLES) ? ph_in_run : ph_in_run + 1'b1;
  assign ph_out_long    = ph_out && ph_out_run == 2'(PH_OUT_CYCLES - 1);
  assign lock_seen      = window_end && ph_in_run_next == 6'(PH_IN_CYCLES)
                          && window_error <= COUNT_BITS'(LOCK_ERROR);

  assign lost = active && lock
                && (ph_out_long || (window_end && window_error >= COUNT_BITS'(LOST_ERROR)));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_cycle <= '0;
      window_mark  <= '0;
      ph_in_run    <= '0;
      ph_out_run   <= '0;
      lock         <= 1'b0;
    end else if (!active) begin
      window_cycle <= '0;
      window_mark  <= fb_total;
      ph_in_run    <= '0;
      ph_out_run   <= '0;
      lock         <= 1'b0;
    end else begin
      window_cycle <= window_cycle + 1'b1;
      if (window_end)
        window_mark <= fb_total;

      ph_in_run  <= ph_in_run_next;
      ph_out_run <= !ph_out ? '0 : ph_out_long ? ph_out_run : ph_out_run + 1'b1;

      if (lost)
        lock <= 1'b0;
      else if (lock_seen)
        lock <= 1'b1;
    end

endmodule

`default_nettype wire

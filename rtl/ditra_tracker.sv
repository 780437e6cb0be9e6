// Drift tracker for the varactor bank
//
// While the loop is locked, a window comparator output held for 16 cycles
// steps the bank code by one unit toward the window, then the tracker waits
// 128 cycles for the loop to settle. More units on means a lower frequency,
// so win_hi (vctrl above its window) steps the code down and win_lo steps it
// up. A step asked for beyond 0 or 48 is not taken and flags limit_hit.
`timescale 1ns / 1ps
`default_nettype none

module ditra_tracker (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        centre,
  input  wire        active,
  input  wire        win_hi,
  input  wire        win_lo,
  output logic [5:0] bank_code,
  output logic       limit_hit
);

  localparam logic [5:0] MID_CODE = 6'd24;
  localparam logic [5:0] TOP_CODE = 6'd48;
  localparam int HOLD_CYCLES = 16;
  localparam int WAIT_CYCLES = 128;

  logic [3:0] hold_count;
  logic       hold_down;
  logic       waiting;
  logic [6:0] wait_count;

  // request this cycle and whether it continues the held one
  logic want_down, want_up, want, same_request, step_due, at_end;

  assign want_down    = win_hi && !win_lo;
  assign want_up      = win_lo && !win_hi;
  assign want         = want_down || want_up;
  assign same_request = hold_count != '0 && want_down == hold_down;
  assign step_due     = active && !waiting && want && same_request
                        && hold_count == 4'(HOLD_CYCLES - 1);
  assign at_end       = want_down ? bank_code == '0 : bank_code == TOP_CODE;
  assign limit_hit    = step_due && at_end;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bank_code  <= MID_CODE;
      hold_count <= '0;
      hold_down  <= 1'b0;
      waiting    <= 1'b0;
      wait_count <= '0;
    end else if (centre || !active) begin
      if (centre)
        bank_code <= MID_CODE;
      hold_count <= '0;
      waiting    <= 1'b0;
      wait_count <= '0;
    end else if (waiting) begin
      wait_count <= wait_count + 1'b1;
      if (wait_count == 7'(WAIT_CYCLES - 1))
        waiting <= 1'b0;
    end else if (!want) begin
      hold_count <= '0;
    end else if (!same_request) begin
      hold_count <= 4'd1;
      hold_down  <= want_down;
    end else if (step_due) begin
      hold_count <= '0;
      waiting    <= 1'b1;
      if (!at_end)
        bank_code <= want_down ? bank_code - 1'b1 : bank_code + 1'b1;
    end else begin
      hold_count <= hold_count + 1'b1;
    end

endmodule

`default_nettype wire

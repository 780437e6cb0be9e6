// Feedback-clock counter and reference watchdog
//
// Everything here runs on fb_clk. A free-running count of fb_clk edges is
// kept in Gray code so the reference domain can sample it through two flops.
// The watchdog takes a 2-bit Gray count of ref_clk through two flops and
// raises ref_lost when that count has stood still for 6 fb_clk cycles while
// armed (enable high). ref_lost holds until the reference domain acknowledges it, because
// that domain can only see it once ref_clk runs again.
`timescale 1ns / 1ps
`default_nettype none

module ditra_fb_domain #(
  parameter int COUNT_BITS = 9,
  // The pump's down current pulls fb_clk 6 to 8% low once the reference
  // stops, and 8 cycles then took lol past 0.2 us for fb_clk lagging at the
  // logic. In lock the synchronised count never stands for more than 2.
  parameter int STALL_CYCLES = 6
) (
  input  wire                   fb_clk,
  input  wire                   rst_n,
  input  wire  [1:0]            ref_gray,
  input  wire                   arm,
  input  wire                   lost_ack,
  output logic [COUNT_BITS-1:0] fb_gray,
  output logic                  ref_lost
);

  // fb_clk edge count
  logic [COUNT_BITS-1:0] fb_count;
  logic [COUNT_BITS-1:0] fb_count_next;

  assign fb_count_next = fb_count + 1'b1;

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
    end

  // reference domain inputs
  logic [1:0] ref_gray_sync;
  logic       arm_sync;
  logic       lost_ack_sync;

  ditra_sync #(.WIDTH(2)) u_ref_gray_sync (
    .clk(fb_clk), .rst_n(rst_n), .d(ref_gray), .q(ref_gray_sync));
  ditra_sync u_arm_sync (
    .clk(fb_clk), .rst_n(rst_n), .d(arm), .q(arm_sync));
  ditra_sync u_lost_ack_sync (
    .clk(fb_clk), .rst_n(rst_n), .d(lost_ack), .q(lost_ack_sync));

  // watchdog
  localparam int STALL_BITS = $clog2(STALL_CYCLES);

  logic [1:0]            ref_gray_last;
  logic [STALL_BITS-1:0] stall_count;
  logic                  ref_moved;

  assign ref_moved = ref_gray_sync != ref_gray_last;

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      ref_gray_last <= '0;
      stall_count   <= '0;
      ref_lost      <= 1'b0;
    end else begin
      ref_gray_last <= ref_gray_sync;

      // stall_count is the age of the synchronised count in fb_clk cycles,
      // and ref_lost rises when that age reaches STALL_CYCLES
      if (!arm_sync || ref_lost)
        stall_count <= '0;
      else if (ref_moved)
        stall_count <= STALL_BITS'(1);
      else if (stall_count != STALL_BITS'(STALL_CYCLES - 1))
        stall_count <= stall_count + 1'b1;

      if (lost_ack_sync)
        ref_lost <= 1'b0;
      else if (arm_sync && !ref_moved && stall_count == STALL_BITS'(STALL_CYCLES - 1))
        ref_lost <= 1'b1;
    end

endmodule

`default_nettype wire

// Ditra PLL control logic
//
// The sequencer holds the loop with the pump off, picks the oscillator band
// by a frequency count of fb_clk and then starts the pump. The lock detector
// watches the phase window and the fb_clk count, and the tracker steps the
// varactor bank while locked. Only the fb_clk counter and the reference
// watchdog run on fb_clk. The watchdog is armed whenever enable is high, and a
// lost reference turns the pump off and raises lol straight from that domain,
// since ref_clk is then stopped.
`timescale 1ns / 1ps
`default_nettype none

module ditra_ctrl (
  input  wire         ref_clk,
  input  wire         fb_clk,
  input  wire         rst_n,

  input  wire  [2:0]  reg_addr,
  input  wire  [7:0]  reg_wdata,
  input  wire         reg_we,
  output logic [7:0]  reg_rdata,

  input  wire         win_hi,
  input  wire         win_lo,
  input  wire         ph_in,
  input  wire         ph_out,

  output logic [4:0]  band,
  output logic [47:0] bank,
  output logic [3:0]  div_p,
  output logic        div_ext,
  output logic        cp_en,
  output logic        pfd_rst,
  output logic        preset,
  output logic        filt_byp,
  output logic [1:0]  icp_trim,
  output logic        pd,
  output logic        lock,
  output logic        lol
);

  localparam int COUNT_BITS = 9;

  // resets
  logic rst_ref_n;
  logic rst_fb_n;

  ditra_reset_sync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  ditra_reset_sync u_rst_fb  (.clk(fb_clk),  .rst_n(rst_n), .rst_sync_n(rst_fb_n));

  // asynchronous analog flags
  logic win_hi_sync;
  logic win_lo_sync;
  logic ph_in_sync;
  logic ph_out_sync;

  ditra_sync #(.WIDTH(4)) u_flag_sync (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .d({win_hi, win_lo, ph_in, ph_out}),
    .q({win_hi_sync, win_lo_sync, ph_in_sync, ph_out_sync}));

  // reference count for the watchdog (00, 01, 11, 10)
  logic [1:0] ref_gray;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n)
      ref_gray <= 2'b00;
    else
      ref_gray <= {ref_gray[0], ~ref_gray[1]};

  // fb_clk domain
  logic                  enable;
  logic                  running;
  logic                  lost_ack;
  logic [COUNT_BITS-1:0] fb_gray;
  logic                  ref_lost_fb;

  ditra_fb_domain #(.COUNT_BITS(COUNT_BITS)) u_fb_domain (
    .fb_clk(fb_clk), .rst_n(rst_fb_n),
    .ref_gray(ref_gray), .arm(enable), .lost_ack(lost_ack),
    .fb_gray(fb_gray), .ref_lost(ref_lost_fb));

  // fb_clk edge total, sampled each reference cycle
  logic [COUNT_BITS-1:0] fb_gray_sync;
  logic [COUNT_BITS-1:0] fb_total;

  ditra_sync #(.WIDTH(COUNT_BITS)) u_fb_gray_sync (
    .clk(ref_clk), .rst_n(rst_ref_n), .d(fb_gray), .q(fb_gray_sync));

  // Gray decode, bit i the XOR of every Gray bit from i up. Written as
  // per-bit reductions, not a procedural loop, which Icarus runs far slower.
  logic [COUNT_BITS-1:0] fb_binary;

  for (genvar i = 0; i < COUNT_BITS; i++) begin : g_gray_decode
    assign fb_binary[i] = ^fb_gray_sync[COUNT_BITS-1:i];
  end

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n)
      fb_total <= '0;
    else
      fb_total <= fb_binary;

  // Watchdog handshake. lost_ack follows the synchronised ref_lost, so its
  // rise marks the one cycle in which the loss is taken, and the fb_clk side
  // drops ref_lost only after it sees the acknowledge.
  logic ref_lost_sync;
  logic ref_lost_event;

  ditra_sync u_ref_lost_sync (
    .clk(ref_clk), .rst_n(rst_ref_n), .d(ref_lost_fb), .q(ref_lost_sync));

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n)
      lost_ack <= 1'b0;
    else
      lost_ack <= ref_lost_sync;

  assign ref_lost_event = ref_lost_sync && !lost_ack;

  // registers
  logic       auto_relock;
  logic       track_en;
  logic       band_override;
  logic       bank_override;
  logic [4:0] ndiv;
  logic [4:0] band_reg;
  logic [5:0] bank_reg;
  logic       ndiv_written;
  logic       lol_sticky;
  logic       lock_detected;
  logic       lost;
  logic       cal_fail;
  logic       limit_hit;
  logic [4:0] band_next;
  logic [5:0] bank_next;
  logic [5:0] bank_code;

  ditra_registers u_registers (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .lock(lock_detected), .cal_fail(cal_fail),
    .win_hi(win_hi_sync), .win_lo(win_lo_sync),
    .band_now(band), .bank_now(bank_next),
    .set_lol(lost || ref_lost_event), .set_ref_lost(ref_lost_event),
    .set_track_limit(limit_hit),
    .enable(enable), .auto_relock(auto_relock), .track_en(track_en),
    .band_override(band_override), .bank_override(bank_override),
    .icp_trim(icp_trim), .ndiv(ndiv), .band_reg(band_reg), .bank_reg(bank_reg),
    .ndiv_written(ndiv_written), .lol(lol_sticky));

  // sequencer and band search
  logic [4:0] band_search;
  logic       cp_en_seq;

  ditra_sequencer #(.COUNT_BITS(COUNT_BITS)) u_sequencer (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .enable(enable), .restart(ndiv_written), .lost(lost), .ref_lost(ref_lost_event),
    .auto_relock(auto_relock), .band_override(band_override),
    .ndiv(ndiv), .fb_total(fb_total),
    .band_search(band_search), .running(running),
    .cp_en(cp_en_seq), .pfd_rst(pfd_rst), .preset(preset), .filt_byp(filt_byp),
    .cal_fail(cal_fail));

  // lock detector
  ditra_lock_detect #(.COUNT_BITS(COUNT_BITS)) u_lock_detect (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .active(running && enable),
    .ph_in(ph_in_sync), .ph_out(ph_out_sync), .fb_total(fb_total),
    .lock(lock_detected), .lost(lost));

  // drift tracker
  ditra_tracker u_tracker (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .centre(!running),
    .active(lock_detected && track_en && !bank_override),
    .win_hi(win_hi_sync), .win_lo(win_lo_sync),
    .bank_code(bank_code), .limit_hit(limit_hit));

  // Band, bank and divider codes go out through flops so the analog
  // controls never see a decode glitch.
  assign band_next = band_override ? band_reg : band_search;
  assign bank_next = bank_override ? bank_reg : bank_code;

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      band    <= 5'd16;
      bank    <= {24'd0, {24{1'b1}}};
      div_p   <= 4'd0;
      div_ext <= 1'b0;
    end else begin
      band <= band_next;
      // thermometer, units 0 to code - 1 on
      bank <= ~({48{1'b1}} << bank_next);
      div_ext <= ndiv < 5'd16;
      div_p   <= ndiv < 5'd16 ? 4'(ndiv - 5'd8) : 4'(ndiv - 5'd16);
    end

  // outputs that the watchdog reaches without a ref_clk edge
  assign cp_en = cp_en_seq && !ref_lost_fb;
  assign lock  = lock_detected && !ref_lost_fb;
  assign lol   = lol_sticky || ref_lost_fb;
  assign pd    = !enable;

endmodule

`default_nettype wire

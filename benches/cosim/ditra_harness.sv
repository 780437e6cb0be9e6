// Harness that closes ditra_ctrl's loops around the Python loop model
//
// The harness makes every clock edge itself. Python wakes LEAD_PS before a
// batch of reference windows, reads the logic's controls from `controls`,
// steps the model once per window and writes one plan entry per window. Each
// entry says whether the window opens with a ref_clk edge, how long it is, and
// where its fb_clk edges and analog flags fall.
`timescale 1ps / 1ps
`default_nettype none

// Icarus has no metastability, so this watches the D input of one
// synchroniser's first flop. After each clock edge it gives the bits whose D
// changed within WINDOW_PS of that edge, on either side, and toggles done once
// that is known.
module first_flop_race #(
  parameter int WIDTH = 1,
  parameter int WINDOW_PS = 100
) (
  input  wire              clk,
  input  wire              rst_n,
  input  wire  [WIDTH-1:0] d,
  output logic [WIDTH-1:0] racing = '0,
  output logic             done = 1'b0
);

  logic [WIDTH-1:0] seen = '0;
  logic [WIDTH-1:0] prior = '0;
  time              changed = 0;

  always @(d) begin
    prior   = seen;
    seen    = d;
    changed = $time;
  end

  // A change in the same time step as the edge counts as racing whichever
  // order Icarus ran them in.
  always @(posedge clk) begin : capture
    time              edge_time;
    logic [WIDTH-1:0] early;
    logic [WIDTH-1:0] late;
    edge_time = $time;
    early = changed + WINDOW_PS > edge_time ? prior : seen;
    #(WINDOW_PS + 1);
    late = changed > edge_time + WINDOW_PS ? prior : seen;
    racing = rst_n ? early ^ late : '0;
    done = !done;
  end

endmodule

module ditra_harness #(
  parameter int BATCH_MAX = 32
) ();

  localparam int ENTRY_BITS = 128;
  localparam int PLAN_BITS  = BATCH_MAX * ENTRY_BITS + 16;
  localparam int LEAD_PS    = 100;
  localparam int FLAG_PS    = 10000;
  localparam int REF_HIGH_PS = 10000;

  // written by Python
  logic [PLAN_BITS-1:0] plan = '0;
  logic [12:0]          bus = '0;
  logic                 force_count = 1'b0;
  logic [8:0]           forced_count = '0;
  logic                 force_ndiv = 1'b0;
  logic [4:0]           forced_ndiv = '0;
  int                   race_seed = 1;

  // Python wakes on each change
  logic wake = 1'b0;

  // logic pins
  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        win_hi = 1'b0;
  logic        win_lo = 1'b0;
  logic        ph_in = 1'b0;
  logic        ph_out = 1'b0;

  // rst_n falls 50 ps after time 0, so every flop sees an asserting edge
  logic        powered = 1'b0;
  initial #50 powered = 1'b1;

  wire         rst_n     = bus[12] || !powered;
  wire         reg_we    = bus[11];
  wire  [2:0]  reg_addr  = bus[10:8];
  wire  [7:0]  reg_wdata = bus[7:0];

  wire  [7:0]  reg_rdata;
  wire  [4:0]  band;
  wire  [47:0] bank;
  wire  [3:0]  div_p;
  wire         div_ext, cp_en, pfd_rst, preset, filt_byp, pd, lock, lol;
  wire  [1:0]  icp_trim;

  ditra_ctrl dut (
    .ref_clk, .fb_clk, .rst_n,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .win_hi, .win_lo, .ph_in, .ph_out,
    .band, .bank, .div_p, .div_ext, .cp_en, .pfd_rst, .preset, .filt_byp,
    .icp_trim, .pd, .lock, .lol);

  // bank code, with a flag for a word that is not a thermometer code
  wire [5:0] bank_code;
  wire       bank_ok;

  assign bank_code = 6'($countones(bank));
  assign bank_ok   = bank == ~(48'hFFFF_FFFF_FFFF << bank_code);

  // one read per wake
  wire [33:0] controls = {reg_rdata, lol, lock, pd, icp_trim, filt_byp, preset, pfd_rst,
                          cp_en, div_ext, div_p, bank_ok, bank_code, band};

  // event times
  time release_time = 0;
  time lock_time = 0;
  time lol_time = 0;
  time ref_time = 0;

  always @(posedge rst_n) release_time = $time;
  always @(posedge lock)  lock_time = $time;
  always @(posedge lol)   lol_time = $time;
  always @(posedge ref_clk) ref_time = $time;

  // nets a case forces, as the closed loop cannot produce them
  always @(force_count or forced_count)
    if (force_count)
      force dut.u_lock_detect.window_count = forced_count;
    else
      release dut.u_lock_detect.window_count;

  always @(force_ndiv or forced_ndiv)
    if (force_ndiv)
      force dut.ndiv = forced_ndiv;
    else
      release dut.ndiv;

  // Metastability. A first synchroniser flop whose D changed within 100 ps of
  // its clock edge keeps, for each such bit, the old or the new value from
  // race_seed; every other bit keeps what the flop captured. The choice is
  // written into the flop before the second stage samples it.
  int races = 0;

  `define DITRA_RACE(name, path, width) \
    first_flop_race #(.WIDTH(width)) name ( \
      .clk(path.clk), .rst_n(path.rst_n), .d(path.d), .racing(), .done()); \
    always @(name.done) \
      if (name.racing != '0) begin \
        path.meta = (path.meta & ~name.racing) | (width'($random(race_seed)) & name.racing); \
        races += $countones(name.racing); \
      end

  `DITRA_RACE(race_flags, dut.u_flag_sync, 4)
  `DITRA_RACE(race_fb_gray, dut.u_fb_gray_sync, 9)
  `DITRA_RACE(race_ref_lost, dut.u_ref_lost_sync, 1)
  `DITRA_RACE(race_ref_gray, dut.u_fb_domain.u_ref_gray_sync, 2)
  `DITRA_RACE(race_arm, dut.u_fb_domain.u_arm_sync, 1)
  `DITRA_RACE(race_lost_ack, dut.u_fb_domain.u_lost_ack_sync, 1)

  `undef DITRA_RACE

  // Window schedule. A plan holds BATCH_MAX entries, then its length and a
  // sequence number in the top 16 bits. Entry bits: 0 ref_clk edge, 4:1
  // {win_lo, win_hi, ph_out, ph_in}, 20:5 window length, then fb_clk edge k
  // (k = 0 to 2) as a rise at 21 + 32k and a fall at 37 + 32k, each 16 bits,
  // valid when bit 117 + k is set. Times are picoseconds from the window start.
  logic [PLAN_BITS-1:0]  batch;
  logic [ENTRY_BITS-1:0] entry;
  logic [7:0]            sequence_seen = '0;
  int                    slot = 0;
  int                    length = 0;

  // Delays come ready-made from Python, because field arithmetic costs Icarus
  // more per window than the rest of the harness together.
  initial begin
    #(LEAD_PS);
    forever begin
      if (slot == 0) begin
        wake = !wake;
        #(LEAD_PS);
        batch  = plan;
        length = int'(batch[PLAN_BITS-9 -: 8]);
        if (batch[PLAN_BITS-1 -: 8] != sequence_seen + 8'd1 || length < 1 || length > BATCH_MAX)
          $fatal(1, "no new plan from the model at %0t ps", $time);
        sequence_seen = batch[PLAN_BITS-1 -: 8];
      end

      entry = batch[slot * ENTRY_BITS +: ENTRY_BITS];

      if (entry[0]) begin
        ref_clk = 1'b1;
        ref_clk <= #(REF_HIGH_PS) 1'b0;
      end

      // one delayed assignment per edge, so an edge that the skew pushes past
      // the window end is still made
      if (entry[117]) begin
        fb_clk <= #(entry[36:21]) 1'b1;
        fb_clk <= #(entry[52:37]) 1'b0;
      end
      if (entry[118]) begin
        fb_clk <= #(entry[68:53]) 1'b1;
        fb_clk <= #(entry[84:69]) 1'b0;
      end
      if (entry[119]) begin
        fb_clk <= #(entry[100:85]) 1'b1;
        fb_clk <= #(entry[116:101]) 1'b0;
      end

      {win_lo, win_hi, ph_out, ph_in} <= #(FLAG_PS) entry[4:1];

      slot = slot + 1 == length ? 0 : slot + 1;
      if (slot == 0)
        #(entry[20:5] - LEAD_PS);
      else
        #(entry[20:5]);
    end
  end

endmodule

`default_nettype wire

// Harness that closes ditra_ctrl's loops around the Python loop model
//
// The harness makes every clock edge itself. Python wakes LEAD_PS before a
// batch of reference windows, reads the logic's controls from `controls`,
// steps the model once per window and writes one plan entry per window. Each
// entry says whether the window opens with a ref_clk edge, how long it is, and
// where its fb_clk edges and analog flags fall.
`timescale 1ps / 1ps
`default_nettype none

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

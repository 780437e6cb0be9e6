// Directed smoke test of ditra_ctrl: search, pump start, lock, tracking,
// register refusal and a stopped reference
`timescale 1ns / 1ps
`default_nettype none

module smoke_tb;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        ref_running = 1'b1;
  logic [2:0]  reg_addr = 3'd0;
  logic [7:0]  reg_wdata = 8'h00;
  logic        reg_we = 1'b0;
  logic        win_hi = 1'b0;
  logic        win_lo = 1'b0;
  logic        ph_out = 1'b0;

  wire  [7:0]  reg_rdata;
  wire  [4:0]  band;
  wire  [47:0] bank;
  wire  [3:0]  div_p;
  wire         div_ext, cp_en, pfd_rst, preset, filt_byp, pd, lock, lol;
  wire  [1:0]  icp_trim;

  // the phase window reads "in" whenever the pump runs
  wire ph_in = cp_en;

  ditra_ctrl dut (
    .ref_clk, .fb_clk, .rst_n,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .win_hi, .win_lo, .ph_in, .ph_out,
    .band, .bank, .div_p, .div_ext, .cp_en, .pfd_rst, .preset, .filt_byp,
    .icp_trim, .pd, .lock, .lol);

  // Oscillator over N: each band is 3% faster than the one below, and the
  // band named by target_band gives exactly 50 MHz at fb_clk. With the
  // reference stopped the pump's down current pulls it 8% low, a little more
  // than the loop model's 6 to 8%.
  string test_case = "main";
  real   target_band = 20.0;
  real   phase_ns = 3.0;

  always #10 if (ref_running) ref_clk = ~ref_clk;

  initial begin
    void'($value$plusargs("case=%s", test_case));
    void'($value$plusargs("target_band=%f", target_band));
    void'($value$plusargs("phase_ns=%f", phase_ns));
    #(phase_ns);
    forever begin
      if (pd)
        @(negedge pd);
      #((ref_running ? 10.0 : 10.8) / (1.0 + 0.03 * (real'(band) - target_band)));
      fb_clk = ~fb_clk;
    end
  end

  // Case tie: bands 20 and 21 read 63 and 65 over 64 cycles, and the
  // 128-cycle counts of the tie-break come from tie_low and tie_high. The
  // synthesised netlist has no band_count net, so it leaves this case out.
  int tie_low = 126;
  int tie_high = 130;
  int expect_band = 20;

`ifndef NETLIST
  logic [8:0] forced_count;

  initial begin
    void'($value$plusargs("tie_low=%d", tie_low));
    void'($value$plusargs("tie_high=%d", tie_high));
    void'($value$plusargs("expect_band=%d", expect_band));
  end

  always_comb
    if (!dut.u_sequencer.tie_break)
      forced_count = dut.u_sequencer.band_search >= 5'd21 ? 9'd65 : 9'd63;
    else
      forced_count = dut.u_sequencer.band_search == 5'd20 ? 9'(tie_low) : 9'(tie_high);

  // Icarus evaluates a forced expression once, so the force is made again
  // on every change of its value
  always @(forced_count)
    if (test_case == "tie")
      force dut.u_sequencer.band_count = forced_count;
`endif

  // checks
  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (ok)
      $display("ok    %s", what);
    else begin
      $display("FAIL  %s (at %0t)", what, $time);
      failures++;
    end
  endtask

  task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    @(posedge ref_clk);
    #1 data = reg_rdata;
  endtask

  task automatic wait_lock(input int max_cycles, output int cycles);
    cycles = 0;
    while (!lock && cycles < max_cycles) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // Counts to the edge that sets cp_en. wait_lock samples before its edge's
  // updates, so its count includes one edge more.
  task automatic wait_pump(input int max_cycles, output int cycles);
    cycles = 0;
    while (!cp_en && cycles < max_cycles) begin
      @(posedge ref_clk);
      #1 cycles++;
    end
  endtask

  int         cycles;
  logic [7:0] value;
  realtime    stop_time;
  real        low_true;
  real        high_true;

  initial begin
    #2 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    // search with the pump held off
    repeat (40) @(posedge ref_clk);
    check(!cp_en && pfd_rst && preset && filt_byp, "pump off, filter preset and bypassed during the search");
    check(bank == {24'd0, {24{1'b1}}}, "bank at 24 during the search");
    check(div_p == 4'd0 && !div_ext, "divider code for N = 16");
    check(icp_trim == 2'd1 && !pd, "icp_trim 1 and powered up from reset");

    // A refused search runs once more under auto_relock, so a case without
    // lock waits for the end of the second search.
    wait_lock(2000, cycles);
    if (lock)
      $display("lock %0d reference cycles after reset, band %0d", cycles + 40, band);
    else
      $display("no lock %0d reference cycles after reset, band %0d", cycles + 40, band);

    if (test_case == "main") begin
      check(lock && !lol, "locked");
      check(band == 5'd20, "band 20 picked");
      check(cp_en && !pfd_rst && !preset && !filt_byp, "pump running");

      // win_hi held 20 cycles takes one unit off the bank
      @(negedge ref_clk) win_hi = 1'b1;
      repeat (20) @(posedge ref_clk);
      @(negedge ref_clk) win_hi = 1'b0;
      repeat (4) @(posedge ref_clk);
      read_reg(3'd3, value);
      check(value == 8'd23, "win_hi steps the bank code down to 23");
      check(bank == {25'd0, {23{1'b1}}}, "bank thermometer at 23");

      // refused writes change nothing
      write_reg(3'd3, 8'd49);
      write_reg(3'd1, 8'd21);
      read_reg(3'd3, value);
      check(value == 8'd23, "bank write of 49 refused");
      read_reg(3'd1, value);
      check(value == 8'd16, "ndiv write of 21 refused");
      read_reg(3'd4, value);
      check(value[6], "write_refused set");
      check(value[0] && !value[1], "still locked, no lol");
      check(cp_en && band == 5'd20, "no restart after refused writes");
      write_reg(3'd4, 8'h40);
      read_reg(3'd4, value);
      check(!value[6], "write_refused cleared by writing 1");
    end else if (test_case == "accept") begin
      check(lock && !lol, "end band within 3% accepted and locked");
      read_reg(3'd4, value);
      check(!value[2], "no cal_fail");
    end else if (test_case == "refuse") begin
      check(!lock && !cp_en, "end band beyond 3% refused, pump off");
      read_reg(3'd4, value);
      check(value[2], "cal_fail set");
    end else if (test_case == "tie") begin
      read_reg(3'd4, value);
      if (expect_band < 0) begin
        check(!lock && !cp_en && value[2], "tie-break count beyond 4 of 128 refused, cal_fail set");
      end else begin
        check(lock && !value[2], "tie-break count within 4 of 128 accepted and locked");
        check(band == 5'(expect_band), $sformatf("band %0d kept after the tie-break", expect_band));
      end
`ifndef NETLIST
    end else if (test_case == "nearer") begin
      check(lock && !lol, "locked");
      check(band == 5'($rtoi(target_band + 0.5)), "nearest band kept");
      if (dut.u_sequencer.tie_break) begin
        low_true  = 128.0 * (1.0 + 0.03 * (real'(dut.u_sequencer.result) - target_band));
        high_true = low_true + 128.0 * 0.03;
        $display("tie-break counts %0d (true %0.2f) and %0d (true %0.2f)",
                 dut.u_sequencer.count_low, low_true, dut.u_sequencer.count_high, high_true);
        check(real'(dut.u_sequencer.count_low) > low_true - 1.0
              && real'(dut.u_sequencer.count_low) < low_true + 1.0, "lower band counted over 128 cycles");
        check(real'(dut.u_sequencer.count_high) > high_true - 1.0
              && real'(dut.u_sequencer.count_high) < high_true + 1.0, "upper band counted over 128 cycles");
      end
`endif
    end else if (test_case == "refclk_stop") begin
      check(lock, "locked before the reference stops");
      @(posedge ref_clk);
      #5 ref_running = 1'b0;
      stop_time = $realtime;
      while (!lol && $realtime - stop_time < 1000.0)
      #1;
      $display("lol %0.1f ns after the last ref_clk rise", $realtime - stop_time + 5.0);
      check(lol && !cp_en && !lock, "lost reference raises lol and stops the pump");
      check($realtime - stop_time + 5.0 <= 200.0, "within 200 ns of the last ref_clk rise");
      #(1000.0 - ($realtime - stop_time));
      ref_running = 1'b1;
      wait_lock(1000, cycles);
      check(lock, "relocked once the reference returns");
      read_reg(3'd4, value);
      check(value[1] && value[7], "lol and ref_lost held in status");
      write_reg(3'd4, 8'h82);
      read_reg(3'd4, value);
      check(!value[1] && !value[7] && !lol, "lol cleared by writing 1");
    end else if (test_case == "enable_toggle") begin
      check(lock, "locked before enable is cleared");
      write_reg(3'd0, 8'h26);
      repeat (4) @(posedge ref_clk);
      check(pd && !lock && !cp_en && pfd_rst, "enable 0 powers down and holds the loop");
      repeat (200) @(posedge ref_clk);

      // the settle after a rise of enable is 128 cycles, after a restart in lock 32
      write_reg(3'd0, 8'h27);
      wait_pump(1000, cycles);
      $display("pump on %0d reference cycles after enable 1", cycles);
      check(cycles == 509, "pump on 509 cycles after enable 1 (settle 128)");
      wait_lock(1000, cycles);
      check(lock && !lol, "locked again after enable 1, no lol");
      read_reg(3'd4, value);
      check(!value[1] && !value[2], "status shows no lol and no cal_fail");
      write_reg(3'd1, 8'd16);
      wait_pump(1000, cycles);
      $display("pump on %0d reference cycles after an ndiv write in lock", cycles);
      check(cycles == 413, "pump on 413 cycles after an ndiv write in lock (settle 32)");
      wait_lock(1000, cycles);
      check(lock && !lol, "locked again after the ndiv write, no lol");

      // a restart inside the long settle starts the long settle again
      write_reg(3'd0, 8'h26);
      repeat (20) @(posedge ref_clk);
      write_reg(3'd0, 8'h27);
      repeat (100) @(posedge ref_clk);
      write_reg(3'd1, 8'd16);
      wait_pump(1000, cycles);
      $display("pump on %0d reference cycles after an ndiv write in the long settle", cycles);
      check(cycles == 509, "pump on 509 cycles after an ndiv write in the long settle");
      wait_lock(1000, cycles);
      check(lock && !lol, "locked again, no lol");
    end else if (test_case == "ndiv_forced") begin
      force dut.ndiv = 5'd12;
      write_reg(3'd0, 8'h26);
      write_reg(3'd0, 8'h27);
      repeat (128) @(posedge ref_clk);
      check(!dut.cal_fail, "N not judged before the 128-cycle settle ends");
      repeat (2) @(posedge ref_clk);
      check(dut.cal_fail && !cp_en, "N of 12 at the search start sets cal_fail");
      release dut.ndiv;
    end else
      check(1'b0, {"known case: ", test_case});

    $display("smoke_failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "smoke test %s failed", test_case);
    $finish;
  end

endmodule

`default_nettype wire

// Reset test for ditra_ctrl: counts output bits that are X or Z after reset
`timescale 1ns / 1ps
`default_nettype none

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        clocks_on = 1'b0;
  logic [2:0]  reg_addr = 3'd4;
  logic [7:0]  reg_wdata = 8'h00;
  logic        reg_we = 1'b0;
  logic        win_hi = 1'b0;
  logic        win_lo = 1'b0;
  logic        ph_in = 1'b0;
  logic        ph_out = 1'b0;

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

  // every output, one bit each
  wire [74:0] outputs = {reg_rdata, band, bank, div_p, div_ext, cp_en, pfd_rst,
                         preset, filt_byp, icp_trim, pd, lock, lol};

  // 50 MHz reference and an unrelated feedback clock
  always #10 if (clocks_on) ref_clk = ~ref_clk;
  always #7.3 if (clocks_on) fb_clk = ~fb_clk;

  function automatic int unknown_bits(input logic [74:0] value);
    int count = 0;
    for (int i = 0; i < $bits(value); i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  int unknown_in_reset;

  initial begin
    // assert with both clocks stopped, then run them through the release
    #5 rst_n = 1'b0;
    #20 unknown_in_reset = unknown_bits(outputs);
    clocks_on = 1'b1;
    repeat (4) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    repeat (10) @(posedge ref_clk);
    #1;

    $display("reset_output_bits = %0d", $bits(outputs));
    $display("unknown_outputs_in_reset = %0d", unknown_in_reset);
    $display("reset_unknown_outputs = %0d", unknown_bits(outputs));
    $finish;
  end

endmodule

`default_nettype wire

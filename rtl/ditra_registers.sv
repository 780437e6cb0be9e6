// Register block on ref_clk, mapped in doc/logic.rst
`timescale 1ns / 1ps
`default_nettype none

module ditra_registers (
  input  wire        clk,
  input  wire        rst_n,
  input  wire  [2:0] reg_addr,
  input  wire  [7:0] reg_wdata,
  input  wire        reg_we,
  output logic [7:0] reg_rdata,

  // state shown in the status and read-back registers
  input  wire        lock,
  input  wire        cal_fail,
  input  wire        win_hi,
  input  wire        win_lo,
  input  wire  [4:0] band_now,
  input  wire  [5:0] bank_now,

  // sticky events
  input  wire        set_lol,
  input  wire        set_ref_lost,
  input  wire        set_track_limit,

  output logic       enable,
  output logic       auto_relock,
  output logic       track_en,
  output logic       band_override,
  output logic       bank_override,
  output logic [1:0] icp_trim,
  output logic [4:0] ndiv,
  output logic [4:0] band_reg,
  output logic [5:0] bank_reg,
  output logic       ndiv_written,
  output logic       lol
);

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_NDIV   = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_BANK   = 3'd3;
  localparam logic [2:0] ADDR_STATUS = 3'd4;

  logic track_limit;
  logic write_refused;
  logic ref_lost;

  // write decode
  logic write_ok;
  always_comb
    case (reg_addr)
      ADDR_CTRL, ADDR_STATUS: write_ok = 1'b1;
      ADDR_NDIV:              write_ok = reg_wdata >= 8'd13 && reg_wdata <= 8'd20;
      ADDR_BAND:              write_ok = reg_wdata <= 8'd31;
      ADDR_BANK:              write_ok = reg_wdata <= 8'd48;
      default:                write_ok = 1'b0;
    endcase

  logic write;
  logic clear_status;
  assign write        = reg_we && write_ok;
  assign clear_status = write && reg_addr == ADDR_STATUS;
  assign ndiv_written = write && reg_addr == ADDR_NDIV;

  // control and value registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b1;
      auto_relock   <= 1'b1;
      track_en      <= 1'b1;
      band_override <= 1'b0;
      bank_override <= 1'b0;
      icp_trim      <= 2'd1;
      ndiv          <= 5'd16;
      band_reg      <= 5'd16;
      bank_reg      <= 6'd24;
    end else if (write) begin
      case (reg_addr)
        ADDR_CTRL: begin
          enable        <= reg_wdata[0];
          auto_relock   <= reg_wdata[1];
          track_en      <= reg_wdata[2];
          band_override <= reg_wdata[3];
          bank_override <= reg_wdata[4];
          icp_trim      <= reg_wdata[6:5];
        end
        ADDR_NDIV: ndiv     <= reg_wdata[4:0];
        ADDR_BAND: band_reg <= reg_wdata[4:0];
        ADDR_BANK: bank_reg <= reg_wdata[5:0];
        default: ;
      endcase
    end

  // sticky status, write 1 to clear; a new event wins over the clear
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lol           <= 1'b0;
      track_limit   <= 1'b0;
      write_refused <= 1'b0;
      ref_lost      <= 1'b0;
    end else begin
      if (set_lol)
        lol <= 1'b1;
      else if (clear_status && reg_wdata[1])
        lol <= 1'b0;

      if (set_track_limit)
        track_limit <= 1'b1;
      else if (clear_status && reg_wdata[3])
        track_limit <= 1'b0;

      if (reg_we && !write_ok)
        write_refused <= 1'b1;
      else if (clear_status && reg_wdata[6])
        write_refused <= 1'b0;

      if (set_ref_lost)
        ref_lost <= 1'b1;
      else if (clear_status && reg_wdata[7])
        ref_lost <= 1'b0;
    end

  // read data, one cycle after the address
  logic [7:0] read_value;
  always_comb
    case (reg_addr)
      ADDR_CTRL:   read_value = {1'b0, icp_trim, bank_override, band_override,
                                 track_en, auto_relock, enable};
      ADDR_NDIV:   read_value = {3'b0, ndiv};
      ADDR_BAND:   read_value = {3'b0, band_now};
      ADDR_BANK:   read_value = {2'b0, bank_now};
      ADDR_STATUS: read_value = {ref_lost, write_refused, win_lo, win_hi,
                                 track_limit, cal_fail, lol, lock};
      default:     read_value = 8'h00;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= 8'h00;
    else
      reg_rdata <= read_value;

endmodule

`default_nettype wire

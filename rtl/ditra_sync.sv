// Clock-crossing and reset-release cells
`timescale 1ns / 1ps
`default_nettype none

// Two-flop synchroniser. The first stage feeds only the second, so the
// flow can constrain each bit as a plain synchroniser.
module ditra_sync #(
  parameter int WIDTH = 1
) (
  input  wire              clk,
  input  wire              rst_n,
  input  wire  [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule

// Asynchronous assert, release after two edges of the domain's own clock
module ditra_reset_sync (
  input  wire  clk,
  input  wire  rst_n,
  output logic rst_sync_n
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta       <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      meta       <= 1'b1;
      rst_sync_n <= meta;
    end

endmodule

`default_nettype wire

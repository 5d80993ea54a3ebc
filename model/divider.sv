`timescale 1ps / 1fs

module divider (
  input  logic clk,
  output logic q,
  output logic qb
);

  localparam real DELAY_PS = 12.0;

  initial q = 0;

  always @(posedge clk) q <= #(DELAY_PS) !q;

  assign qb = !q;

endmodule

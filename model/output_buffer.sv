`timescale 1ps / 1fs

module output_buffer (
  input  logic in,
  output logic out
);

  localparam real DELAY_PS = 10.0;

  transport stage (.in(in), .delay_ps(DELAY_PS), .out(out));

endmodule

`timescale 1ps / 1fs

module ref_buffer (
  input  logic ref_in,
  output logic ref_out,
  output logic ref_clk
);

  real delay_ps;

  initial delay_ps = model_params::get("ref_delay_ps");

  transport stage (.in(ref_in), .delay_ps(delay_ps), .out(ref_out));

  assign ref_clk = ref_out;

endmodule

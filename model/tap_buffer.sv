`timescale 1ps / 1fs

module tap_buffer #(
  parameter real SHARE = 0.25
) (
  input  logic in,
  input  real  vleak,
  input  real  load,
  output logic out
);

  real delay_ps;

  always @(vleak, load) delay_ps = SHARE * 0.5 * model_params::ring_period_ps($rtoi(load), vleak, $realtime);

  transport stage (.in(!in), .delay_ps(delay_ps), .out(out));

endmodule

`timescale 1ps / 1fs

module delay_cell #(
  parameter real SHARE = 0.25
) (
  input  logic in,
  input  real  vb,
  input  real  load,
  output logic out
);

  real delay_ps;

  // each stage takes its share of the half period at the present bias and band
  always @(vb, load) delay_ps = SHARE * 0.5 * model_params::ring_period_ps($rtoi(load), vb, $realtime);

  transport stage (.in(!in), .delay_ps(delay_ps), .out(out));

endmodule

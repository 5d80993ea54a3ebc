`timescale 1ps / 1fs

module edge_mux #(
  parameter real SHARE = 0.25
) (
  input  logic ref_in,
  input  logic fb,
  input  logic sel,
  input  real  vb,
  input  real  load,
  output logic out
);

  real delay_ps;

  always @(vb, load) delay_ps = SHARE * 0.5 * model_params::ring_period_ps($rtoi(load), vb, $realtime);

  transport stage (.in(sel ? ref_in : fb), .delay_ps(delay_ps), .out(out));

endmodule

`timescale 1ps / 1fs

module tap_buffer #(
  parameter real RISE = 0.25,
  parameter real FALL = 0.25
) (
  input  logic in,
  input  real  vleak,
  input  real  load,
  output logic out
);

  real half_ps, edge_delay_ps;
  logic inverted;

  always @(vleak, load) half_ps = 0.5 * model_params::ring_period_ps($rtoi(load), vleak, $realtime);

  always @(in) begin
    edge_delay_ps = (in ? FALL : RISE) * half_ps;
    inverted = !in;
  end

  transport stage (.in(inverted), .delay_ps(edge_delay_ps), .out(out));

endmodule

`timescale 1ps / 1fs

module delay_cell #(
  parameter real RISE = 0.25,
  parameter real FALL = 0.25,
  parameter real REJECT = 0.0
) (
  input  logic in,
  input  real  vb,
  input  real  load,
  output logic out
);

  real half_ps, edge_delay_ps;
  real last_edge_ps = -1.0e9;
  real last_due_ps = -1.0e9;
  logic inverted;

  always @(vb, load) half_ps = 0.5 * model_params::ring_period_ps($rtoi(load), vb, $realtime);

  // each output edge takes its own share of the half period at the present bias and band
  always @(in) begin
    edge_delay_ps = (in ? FALL : RISE) * half_ps;

    // An input pulse narrower than the reject width ends before the output has crossed, so
    // its second edge is queued at once and cancels the first in the transport queue.
    if ($realtime - last_edge_ps < REJECT * half_ps && $realtime < last_due_ps) begin
      edge_delay_ps = 0.0;
      last_due_ps = -1.0e9;
    end else begin
      last_due_ps = $realtime + edge_delay_ps;
    end
    last_edge_ps = $realtime;
    inverted = !in;
  end

  transport stage (.in(inverted), .delay_ps(edge_delay_ps), .out(out));

endmodule

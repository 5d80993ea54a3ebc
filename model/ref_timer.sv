`timescale 1ps / 1fs

// ref_quiet rises when no rising ref_clk edge has come for the trip time, and falls again
// shortly after the next one
module ref_timer (
  input  logic ref_clk,
  output logic ref_quiet
);

  // the timer's release after the returning edge, about a nanosecond by design
  localparam real RELEASE_PS = 1000.0;

  real trip_ps, last_edge_ps;

  always @(posedge ref_clk) last_edge_ps = $realtime;

  // The wait is compared to within the 1 fs time step, so that rounding never leaves a zero
  // delay in the loop.
  initial begin
    trip_ps = 1.0e3 * model_params::get("ref_timer_trip_ns");
    if (trip_ps <= RELEASE_PS) $fatal(1, "ref_timer_trip_ns must exceed the timer's release of %0.1f ns", RELEASE_PS / 1.0e3);
    last_edge_ps = 0.0;
    ref_quiet = 0;
    forever begin
      if ($realtime - last_edge_ps < trip_ps - 1.0e-3) begin
        #(last_edge_ps + trip_ps - $realtime);
      end else begin
        ref_quiet = 1;
        @(posedge ref_clk);
        #(RELEASE_PS) ref_quiet = 0;
      end
    end
  end

endmodule

`timescale 1ps / 1fs

// ref_quiet rises when no rising ref_clk edge has come for the trip time and falls the clear
// time after the next one; it starts high, as the circuit does, whose timer node rises with
// the supply through the gate capacitance tied to vdd
module ref_timer (
  input  logic ref_clk,
  output logic ref_quiet
);

  real trip_ps, clear_ps, deadline;

  initial begin
    trip_ps = model_params::get("ref_timer_trip_ns") * 1.0e3;
    clear_ps = model_params::get("ref_timer_clear_ns") * 1.0e3;
    if (clear_ps <= 0.0 || trip_ps <= clear_ps) $fatal(1, "ref_timer_trip_ns must exceed ref_timer_clear_ns, both positive");
    deadline = 0.0;
    ref_quiet = 1;

    // A delay given in real picoseconds is rounded to the femtosecond, so the deadline counts
    // as reached within 1 fs.
    forever begin
      if ($realtime >= deadline - 1.0e-3) begin
        ref_quiet = 1;
        @(deadline);
      end else begin
        #(deadline - $realtime);
      end
    end
  end

  // A clear left from an earlier edge cannot undo a trip, since any later edge moves the
  // deadline past it.
  always @(posedge ref_clk) begin
    deadline = $realtime + trip_ps;
    ref_quiet <= #(clear_ps) 1'b0;
  end

endmodule

`timescale 1ps / 1fs

// Transport delay taken at each input edge. An intra-assignment delay on a nonblocking
// assignment is not used, because Verilator evaluates its right-hand side when the delay ends.
// Each delay is rounded to the 1 fs precision with the remainder carried to the next edge, so
// rounding does not build up over the ring's edges and N ring periods stay exact to a few fs.
module transport (
  input  logic in,
  input  real  delay_ps,
  output logic out
);

  real due[$];
  logic level[$];
  event arrived;
  real carry = 0.0;
  real wanted, rounded;

  always @(in) begin
    wanted = delay_ps + carry;
    rounded = $floor(wanted * 1.0e3 + 0.5) / 1.0e3;
    carry = wanted - rounded;
    due.push_back($realtime + rounded);
    level.push_back(in);
    -> arrived;
  end

  initial forever begin
    if (due.size() == 0) @(arrived);
    #(due[0] - $realtime);

    // An edge that falls due with or before the one queued ahead of it cancels it, so a stage
    // whose output rise and fall take different delays swallows a pulse narrower than their
    // difference, and a zero-width glitch never reaches out.
    while (due.size() > 1 && due[1] <= due[0]) begin
      void'(due.pop_front());
      void'(level.pop_front());
    end
    out = level[0];
    void'(due.pop_front());
    void'(level.pop_front());
  end

endmodule

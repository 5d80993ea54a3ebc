`timescale 1ps / 1fs

// Transport delay taken at each input edge. An intra-assignment delay on a nonblocking
// assignment is not used, because Verilator evaluates its right-hand side when the delay ends.
module transport (
  input  logic in,
  input  real  delay_ps,
  output logic out
);

  real due[$];
  logic level[$];
  event arrived;

  always @(in) begin
    due.push_back($realtime + delay_ps);
    level.push_back(in);
    -> arrived;
  end

  initial forever begin
    if (due.size() == 0) @(arrived);
    #(due[0] - $realtime);
    out = level[0];
    void'(due.pop_front());
    void'(level.pop_front());
  end

endmodule

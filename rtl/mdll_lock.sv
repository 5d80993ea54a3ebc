module mdll_lock (
  input  logic clk,
  input  logic rst_n,
  input  logic armed,
  input  logic live,
  input  logic settled,
  input  logic count_error,
  input  logic railed,
  input  logic clear_lost,
  output logic lock,
  output logic lost,
  output logic lose
);

  logic fault;

  assign fault = armed && (count_error || railed);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock <= 1'b0;
      lost <= 1'b0;
      lose <= 1'b0;
    end else begin
      lock <= armed && live && settled && !fault && !lose;
      lose <= fault;
      if (fault) lost <= 1'b1;
      else if (clear_lost) lost <= 1'b0;
    end

endmodule

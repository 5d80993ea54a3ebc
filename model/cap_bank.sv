`timescale 1ps / 1fs

// the load is the band code, which selects a curve of the ring's table
module cap_bank (
  input  logic [2:0] band,
  output real        load
);

  always @(band) load = real'(band);

endmodule

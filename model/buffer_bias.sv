`timescale 1ps / 1fs

// a replica of ring_bias, so vleak follows vctrl without loading vb
module buffer_bias (
  input  real vctrl,
  output real vleak
);

  always @(vctrl) vleak = (vctrl < 0.0) ? 0.0 : (vctrl > model_params::vdd() ? model_params::vdd() : vctrl);

endmodule

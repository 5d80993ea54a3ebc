`timescale 1ps / 1fs

// vb is carried in vctrl's units, since the ring's table is measured against vctrl
module ring_bias (
  input  real vctrl,
  output real vb
);

  always @(vctrl) vb = (vctrl < 0.0) ? 0.0 : (vctrl > model_params::vdd() ? model_params::vdd() : vctrl);

endmodule

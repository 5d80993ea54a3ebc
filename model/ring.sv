`timescale 1ps / 1fs

module ring (
  input  logic       ref_in,
  input  logic       sel,
  input  real        vctrl,
  input  logic [2:0] band,
  output logic       mux_out,
  output logic       fb,
  output logic       tap
);

  real vb, vleak, load;
  logic c1, c2;

  ring_bias bias (.vctrl(vctrl), .vb(vb));
  buffer_bias leak (.vctrl(vctrl), .vleak(vleak));
  cap_bank bank (.band(band), .load(load));

  // three inversions around the loop, each of the four stages a quarter of the half period
  edge_mux mux (.ref_in(ref_in), .fb(fb), .sel(sel), .vb(vb), .load(load), .out(mux_out));
  delay_cell cell1 (.in(mux_out), .vb(vb), .load(load), .out(c1));
  delay_cell cell2 (.in(c1), .vb(vb), .load(load), .out(c2));
  tap_buffer tap1 (.in(c1), .vleak(vleak), .load(load), .out(tap));
  tap_buffer tap2 (.in(c2), .vleak(vleak), .load(load), .out(fb));

endmodule

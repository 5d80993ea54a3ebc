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

  // The mux takes a quarter of each half period, and the two cells and the fb buffer share
  // the rest edge by edge in the proportions of the transistor ring at tt (slip wavefront
  // bench, band 1 at 5 GHz). The ring period and the mux's delay are kept, while fb rises
  // 0.574 and falls 0.926 of a half period after mux_out's opposite edge, against 0.75 for
  // both before, as the transistor ring's slow c1 rise makes it. The first
  // cell rises slowly through its starved pfet and falls fast, so a low pulse at mux_out
  // narrower than the difference, about 0.39 of a half period, never reaches c1. The second
  // cell swallowed a 12.7 ps pulse at c1 on transistors (0.127 of the half period), which its
  // own delays would widen.
  edge_mux mux (.ref_in(ref_in), .fb(fb), .sel(sel), .vb(vb), .load(load), .out(mux_out));
  delay_cell #(.RISE(0.479), .FALL(0.088)) cell1 (.in(mux_out), .vb(vb), .load(load), .out(c1));
  delay_cell #(.RISE(0.410), .FALL(0.195), .REJECT(0.127)) cell2 (.in(c1), .vb(vb), .load(load), .out(c2));
  tap_buffer tap1 (.in(c1), .vleak(vleak), .load(load), .out(tap));
  tap_buffer #(.RISE(0.076), .FALL(0.252)) tap2 (.in(c2), .vleak(vleak), .load(load), .out(fb));

endmodule

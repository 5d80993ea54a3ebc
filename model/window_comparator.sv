`timescale 1ps / 1fs

// two comparators on vctrl against the window's edges, without hysteresis
module window_comparator (
  input  real  vctrl,
  output logic vc_high,
  output logic vc_low
);

  real high_v, low_v;

  initial begin
    high_v = model_params::get("window_high_v");
    low_v = model_params::get("window_low_v");
    if (low_v >= high_v) $fatal(1, "window_low_v must be below window_high_v");
    vc_high = 0;
    vc_low = 0;
  end

  always @(vctrl) begin
    vc_high = vctrl > high_v;
    vc_low = vctrl < low_v;
  end

endmodule

`timescale 1ps / 1fs

module pfd (
  input  logic ref_q,
  input  logic fb_q,
  input  logic ref_clk,
  input  logic rst,
  output logic up,
  output logic dn,
  output real  error_ps,
  output int   comparisons
);

  localparam int MAX_GAIN_POINTS = 16;
  // the pump bench's currents come from pulses this long, so the width gain is 1 there
  localparam real UNIT_GAIN_PS = 100.0;

  real reset_ps, clear_ps, ref_extra_ps, fb_extra_ps, up_time, dn_time;
  int gain_points;
  real gain_lead_ps[MAX_GAIN_POINTS], gain_up[MAX_GAIN_POINTS], gain_dn[MAX_GAIN_POINTS];

  // a case offset delays one input, as a static offset in the detector would
  initial begin
    reset_ps = model_params::get("pfd_reset_ps");
    clear_ps = model_params::get_or("pfd_clear_ps", -1.0);
    ref_extra_ps = model_params::get_or("offset_ps", 0.0) < 0.0 ? -model_params::get_or("offset_ps", 0.0) : 0.0;
    fb_extra_ps = model_params::get_or("offset_ps", 0.0) > 0.0 ? model_params::get_or("offset_ps", 0.0) : 0.0;
    gain_points = $rtoi(model_params::get_or("pfd_gain_points", 0.0));
    if (gain_points < 0 || gain_points > MAX_GAIN_POINTS) $fatal(1, "pfd_gain_points must be 0 to %0d", MAX_GAIN_POINTS);
    for (int i = 0; i < gain_points; i++) begin
      gain_lead_ps[i] = model_params::get($sformatf("pfd_gain_lead%0d_ps", i));
      gain_up[i] = model_params::get($sformatf("pfd_gain_up%0d", i));
      gain_dn[i] = model_params::get($sformatf("pfd_gain_dn%0d", i));
      if (gain_lead_ps[i] <= (i > 0 ? gain_lead_ps[i - 1] : 0.0) || gain_lead_ps[i] >= UNIT_GAIN_PS)
        $fatal(1, "pfd_gain_lead%0d_ps must rise from 0 and stay under %.0f ps", i, UNIT_GAIN_PS);
    end
    up = 0;
    dn = 0;
    error_ps = 0.0;
    comparisons = 0;
  end

  always @(posedge ref_q) begin
    #(ref_extra_ps);
    if (!rst && !up) begin
      up = 1;
      up_time = $realtime;
      if (dn) compare();
    end
  end

  always @(posedge fb_q) begin
    #(fb_extra_ps);
    if (!rst && !dn) begin
      dn = 1;
      dn_time = $realtime;
      if (up) compare();
    end
  end

  always @(posedge rst) begin
    up = 0;
    dn = 0;
  end

  // the fall of ref_clk clears an edge left without its partner; a negative delay is a
  // detector without the clear
  always @(negedge ref_clk) begin
    if (clear_ps >= 0.0) begin
      #(clear_ps);
      up = 0;
      dn = 0;
    end
  end

  // Net pulse width over the lead of the inputs, from the pump bench's charge at each lead: the
  // first point's below the table, straight to 1 at UNIT_GAIN_PS beyond it.
  function automatic real width_gain(real lead_ps);
    real size;
    int i;
    size = lead_ps < 0.0 ? -lead_ps : lead_ps;
    if (gain_points == 0 || size >= UNIT_GAIN_PS) return 1.0;
    if (size <= gain_lead_ps[0]) return lead_ps > 0.0 ? gain_up[0] : gain_dn[0];
    i = 0;
    while (i < gain_points - 1 && size > gain_lead_ps[i + 1]) i++;
    if (i == gain_points - 1)
      return interpolate(size, gain_lead_ps[i], lead_ps > 0.0 ? gain_up[i] : gain_dn[i], UNIT_GAIN_PS, 1.0);
    return interpolate(size, gain_lead_ps[i], lead_ps > 0.0 ? gain_up[i] : gain_dn[i],
                       gain_lead_ps[i + 1], lead_ps > 0.0 ? gain_up[i + 1] : gain_dn[i + 1]);
  endfunction

  function automatic real interpolate(real x, real x0, real y0, real x1, real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // the output of the earlier input ends later by the width that the gain adds
  task automatic compare();
    real stretch_ps;
    error_ps = dn_time - up_time;
    comparisons++;
    stretch_ps = (width_gain(error_ps) - 1.0) * (error_ps < 0.0 ? -error_ps : error_ps);
    if (stretch_ps < -reset_ps) stretch_ps = -reset_ps;
    up <= #(reset_ps + (error_ps > 0.0 ? stretch_ps : 0.0)) 1'b0;
    dn <= #(reset_ps + (error_ps < 0.0 ? stretch_ps : 0.0)) 1'b0;
  endtask

endmodule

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

  real reset_ps, clear_ps, ref_extra_ps, fb_extra_ps, up_time, dn_time;

  // a case offset delays one input, as a static offset in the detector would
  initial begin
    reset_ps = model_params::get("pfd_reset_ps");
    clear_ps = model_params::get_or("pfd_clear_ps", -1.0);
    ref_extra_ps = model_params::get_or("offset_ps", 0.0) < 0.0 ? -model_params::get_or("offset_ps", 0.0) : 0.0;
    fb_extra_ps = model_params::get_or("offset_ps", 0.0) > 0.0 ? model_params::get_or("offset_ps", 0.0) : 0.0;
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

  task automatic compare();
    error_ps = dn_time - up_time;
    comparisons++;
    up <= #(reset_ps) 1'b0;
    dn <= #(reset_ps) 1'b0;
  endtask

endmodule

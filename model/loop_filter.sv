`timescale 1ps / 1fs

module loop_filter (
  input  real        pump_ua,
  input  real        trim_ua,
  input  logic [1:0] preset,
  output real        vctrl
);

  localparam real UPDATE_PS = 50.0;

  real cf_pf, leak_ua, tau_ps, top_v, mid_v, bottom_v, last_time, last_ua, target;

  // the preset switches pull vctrl to a tap with the settling that the pump bench measured
  task automatic update();
    real span;
    span = $realtime - last_time;
    if (preset != 2'b00) begin
      target = (preset == 2'b01) ? mid_v :
               (preset == 2'b10) ? top_v : bottom_v;
      vctrl = target + (vctrl - target) * $exp(-span / tau_ps);
    end else
      vctrl += (last_ua + leak_ua) * span * 1.0e-6 / cf_pf;
    if (vctrl < 0.0) vctrl = 0.0;
    if (vctrl > model_params::vdd()) vctrl = model_params::vdd();
    last_time = $realtime;
    last_ua = pump_ua + trim_ua;
  endtask

  initial begin
    cf_pf = model_params::get("cf_pf");
    leak_ua = model_params::get("filter_leak_na") * 1.0e-3;
    tau_ps = model_params::get("preset_tau_ps");
    top_v = model_params::get("window_top_v");
    mid_v = model_params::get("window_mid_v");
    bottom_v = model_params::get("window_bottom_v");
    last_time = 0.0;
    last_ua = 0.0;
    vctrl = model_params::get_or("start_locked", 0.0) != 0.0 ? start_vctrl() : 0.0;
    forever #(UPDATE_PS) update();
  end

  always @(pump_ua, trim_ua, preset) update();

  function automatic real start_vctrl();
    if (model_params::has("start_error_ps"))
      return model_params::vctrl_for_error($rtoi(model_params::get("start_band")), $rtoi(model_params::get_or("start_n", 20.0)),
                                           model_params::get("start_error_ps"), 1.0e6 / model_params::get("fref_mhz"));
    return model_params::get("start_vctrl");
  endfunction

endmodule

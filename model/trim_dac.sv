`timescale 1ps / 1fs

// the trim unbalances the pump during the reset pulse, one step of lock point a code from 32
module trim_dac (
  input  logic       up,
  input  logic       dn,
  input  logic       enable,
  input  logic [5:0] code,
  input  logic [1:0] range,
  input  real        gain,
  output real        current_ua
);

  real unit_ua[4];
  real reset_ps;

  initial begin
    reset_ps = model_params::get("pfd_reset_ps");
    for (int r = 0; r < 4; r++)
      unit_ua[r] = 0.5 * (model_params::get($sformatf("icp_up_r%0d_ua", r)) + model_params::get($sformatf("icp_dn_r%0d_ua", r)))
                 * model_params::get($sformatf("trim_step_r%0d_ps", r)) / reset_ps;
    current_ua = 0.0;
  end

  always @(up, dn, enable, code, range, gain)
    current_ua = (enable && up && dn) ? gain * unit_ua[range] * ($itor(code) - 32.0) : 0.0;

endmodule

`timescale 1ps / 1fs

module charge_pump (
  input  logic       up,
  input  logic       dn,
  input  logic       enable,
  input  logic [1:0] range,
  input  real        gain,
  output real        current_ua
);

  real up_ua[4], dn_ua[4], overlap_ua[4];
  real reset_ps, icp_ua;

  // the charge of a reset pulse at code 32 matches the pump bench's offset, mismatch included
  initial begin
    reset_ps = model_params::get("pfd_reset_ps");
    for (int r = 0; r < 4; r++) begin
      up_ua[r] = model_params::get($sformatf("icp_up_r%0d_ua", r));
      dn_ua[r] = model_params::get($sformatf("icp_dn_r%0d_ua", r));
      icp_ua = 0.5 * (up_ua[r] + dn_ua[r]);
      overlap_ua[r] = icp_ua * model_params::get($sformatf("pump_offset_r%0d_ps", r)) / reset_ps - (up_ua[r] - dn_ua[r]);
    end
    current_ua = 0.0;
  end

  always @(up, dn, enable, range, gain) begin
    if (!enable)
      current_ua = 0.0;
    else
      current_ua = gain * ((up ? up_ua[range] : 0.0) - (dn ? dn_ua[range] : 0.0) + ((up && dn) ? overlap_ua[range] : 0.0));
  end

endmodule

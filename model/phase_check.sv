`timescale 1ps / 1fs

// phase_err holds whether the detector's last comparison was beyond either bound; error_ps is
// positive when fb is late
module phase_check (
  input  real  error_ps,
  input  int   comparisons,
  output logic phase_err
);

  real late_ps, early_ps;

  initial begin
    late_ps = model_params::get("phase_check_late_ps");
    early_ps = model_params::get("phase_check_early_ps");
    if (late_ps <= 0.0 || early_ps <= 0.0) $fatal(1, "phase_check_late_ps and phase_check_early_ps must be positive");
    phase_err = 0;
  end

  always @(comparisons) phase_err = error_ps > late_ps || error_ps < -early_ps;

endmodule

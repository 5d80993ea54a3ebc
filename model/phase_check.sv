`timescale 1ps / 1fs

// phase_err holds whether the detector's last comparison was beyond either bound; error_ps is
// positive when fb is late
module phase_check (
  input  real  error_ps,
  input  int   comparisons,
  input  logic up,
  input  logic dn,
  output logic phase_err
);

  real late_ps, early_ps;
  int up_start, dn_start;

  initial begin
    late_ps = model_params::get("phase_check_late_ps");
    early_ps = model_params::get("phase_check_early_ps");
    if (late_ps <= 0.0 || early_ps <= 0.0) $fatal(1, "phase_check_late_ps and phase_check_early_ps must be positive");
    phase_err = 0;
  end

  always @(comparisons) phase_err = error_ps > late_ps || error_ps < -early_ps;

  // The circuit's timer runs from the first edge of a comparison, so an edge that is still
  // alone past the bound sets the flag, as an unpaired comparison does before the clear.
  always @(posedge up) begin
    up_start = comparisons;
    if (!dn) begin
      #(late_ps);
      if (comparisons == up_start && up && !dn) phase_err = 1;
    end
  end

  always @(posedge dn) begin
    dn_start = comparisons;
    if (!up) begin
      #(early_ps);
      if (comparisons == dn_start && dn && !up) phase_err = 1;
    end
  end

endmodule

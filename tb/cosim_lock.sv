`timescale 1ns/1ps

// decisions are counted from SETTLE reference cycles after load. SETTLE is set with
// +define+COSIM_SETTLE=cycles, because ngspice takes every option on the vlnggen line as its own.
`ifndef COSIM_SETTLE
`define COSIM_SETTLE 32
`endif

// vlnggen reorders the ports of the top, so everything crosses as one vector each way
module cosim_lock #(
  parameter int SETTLE = `COSIM_SETTLE
) (
  input  logic [13:0] in,
  output logic [7:0] out
);

  logic ref_clk, early, rst_n, load, phase_err, vc_high, vc_low, ref_quiet;
  logic [5:0] preset_code;
  logic load_seen, load_pulse, loaded;
  logic detector_meta, detector_reset;
  logic [5:0] trim, trim_out;
  logic tracking, railed, step_up, step_down, lock, lost;
  /* verilator lint_off UNUSEDSIGNAL */
  logic busy, done, lose, quiet, quiet_loss;
  logic [7:0] causes;
  /* verilator lint_on UNUSEDSIGNAL */

  assign {ref_clk, early, rst_n, load, phase_err, vc_high, vc_low, ref_quiet, preset_code} = in;
  assign out = {trim_out, lock, lost};

  // load acts once on its first rising edge, so the deck may hold it high
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      load_seen <= 1'b0;
      loaded <= 1'b0;
    end else begin
      load_seen <= load;
      if (load_pulse) loaded <= 1'b1;
    end

  assign load_pulse = load && !load_seen;

  mdll_trim #(.LOAD_SETTLE(SETTLE)) integrator (
    .clk(ref_clk),
    .rst_n,
    .early,
    .enable(1'b1),
    .search(1'b0),
    .load(load_pulse),
    .load_code(preset_code),
    .code(trim),
    .busy,
    .done,
    .tracking,
    .railed,
    .step_up,
    .step_down
  );

  // As in mdll_logic, the detector leaves reset on the second ref_clk edge. The reference
  // timer's output is high from the supply ramp until the first edge clears it, and a
  // detector already out of reset would take that as a loss of the reference.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      detector_meta <= 1'b0;
      detector_reset <= 1'b0;
    end else begin
      detector_meta <= 1'b1;
      detector_reset <= detector_meta;
    end

  mdll_lock detector (
    .clk(ref_clk),
    .rst_n(detector_reset),
    .armed(loaded),
    .searching(1'b0),
    .live(1'b1),
    .settled(tracking),
    .count_error(1'b0),
    .railed,
    .step_up,
    .step_down,
    .phase_err,
    .vc_high,
    .vc_low,
    .ref_quiet,
    .ref_loss(1'b0),
    .clear_lost(1'b0),
    .clear_causes(8'd0),
    .lock,
    .lost,
    .lose,
    .causes,
    .quiet,
    .quiet_loss
  );

  // the code reaches the trim DAC in the low phase, clear of the PFD reset pulse
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) trim_out <= 6'd32;
    else trim_out <= trim;

endmodule

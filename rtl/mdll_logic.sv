module mdll_logic
  import mdll_regs_pkg::*;
#(
  parameter real PS_PER_CODE = 0.3,
  parameter real ICP0_UA = 20.0,
  parameter real ICP1_UA = 28.0,
  parameter real ICP2_UA = 40.0,
  parameter real ICP3_UA = 56.0,
  parameter real CF_PF = 2.0,
  parameter real FREF_MHZ = 250.0,
  parameter real WINDOW_V = 0.40
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       early,
  input  logic       phase_err,
  input  logic       vc_high,
  input  logic       vc_low,
  input  logic       ref_quiet,
  input  logic       ring_div,
  output logic [2:0] band,
  output logic [5:0] trim,
  output logic [1:0] icp_range,
  output logic [2:0] nsel,
  output logic       inj_en,
  output logic       cp_en,
  output logic       pfd_reset,
  output logic       hold,
  output logic [1:0] preset,
  output logic       lock
);

  localparam int COUNT_BITS = 10;

  logic reset_meta, reset_sync;

  logic start, trim_en, manual, restart, clear_lost, live;
  logic [4:0] ndiv;
  logic [2:0] manual_band;
  logic [5:0] manual_trim;

  logic [COUNT_BITS-1:0] ring_count;

  logic [2:0] state, live_band;
  logic [1:0] live_icp_range, live_preset;
  logic live_inj_en, live_pfd_reset, live_hold;
  logic trim_enable, trim_search, trim_load, armed, count_error, search_failed, trim_fail, trimmed, stop;
  logic [5:0] trim_load_code;

  logic [5:0] trim_code;
  logic trim_done, trim_tracking, trim_railed;

  logic lost, lose, locked, ref_missing, ring_div_loss, ref_quiet_held, ref_quiet_loss, ref_loss, sequencer_pfd_reset;
  logic [7:0] causes, clear_causes;
  logic searching, trim_step_up, trim_step_down;

  // entry into lock from given codes, tied off here and driven by the loop model alone
  logic lock_load;
  logic [2:0] lock_band;
  logic [1:0] lock_icp_range;
  logic [5:0] lock_trim;

  assign lock_load = 1'b0;
  assign lock_band = '0;
  assign lock_icp_range = '0;
  assign lock_trim = '0;

  // the sticky flags are read by the model's trace as well as the register port
  /* verilator lint_off UNUSEDSIGNAL */
  logic trim_busy, trim_failed, ref_lost;
  /* verilator lint_on UNUSEDSIGNAL */

  // reset, asserted at once and released on ref_clk
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync <= reset_meta;
    end

  mdll_registers registers (
    .clk,
    .rst_n(reset_sync),
    .addr(reg_addr),
    .wdata(reg_wdata),
    .we(reg_we),
    .rdata(reg_rdata),
    .lock,
    .lost,
    .search_failed,
    .trim_fail,
    .ref_loss,
    .trim_railed,
    .state,
    .causes,
    .live_band,
    .live_trim(trim_code),
    .stop,
    .start,
    .trim_en,
    .manual,
    .ndiv,
    .band(manual_band),
    .trim(manual_trim),
    .trim_failed,
    .ref_lost,
    .restart,
    .clear_lost,
    .clear_causes
  );

  assign live = trim_en && !manual;

  mdll_ring_counter #(.WIDTH(COUNT_BITS)) ring_counter (
    .clk,
    .rst_n(reset_sync),
    .ring_div,
    .count(ring_count)
  );

  mdll_watchdog watchdog (
    .clk,
    .rst_n(reset_sync),
    .ring_div,
    .missing(ref_missing),
    .lost_edge(ring_div_loss)
  );

  // the reference timer covers a gap while the ring waits at the mux, where ring_div stops too
  assign ref_loss = ring_div_loss || ref_quiet_loss;

  mdll_sequencer #(
    .COUNT_BITS(COUNT_BITS),
    .ICP0_UA(ICP0_UA),
    .ICP1_UA(ICP1_UA),
    .ICP2_UA(ICP2_UA),
    .ICP3_UA(ICP3_UA),
    .CF_PF(CF_PF),
    .FREF_MHZ(FREF_MHZ),
    .WINDOW_V(WINDOW_V)
  ) sequencer (
    .clk,
    .rst_n(reset_sync),
    .start,
    .restart,
    .live,
    .manual,
    .ring_count,
    .trim_done,
    .trim_code,
    .lose,
    .ref_loss,
    .lock_load,
    .lock_band,
    .lock_icp_range,
    .lock_trim,
    .state,
    .band(live_band),
    .icp_range(live_icp_range),
    .inj_en(live_inj_en),
    .pfd_reset(live_pfd_reset),
    .hold(live_hold),
    .preset(live_preset),
    .trim_enable,
    .trim_search,
    .trim_load,
    .trim_load_code,
    .armed,
    .count_error,
    .search_failed,
    .trim_fail,
    .trimmed,
    .stop
  );

  mdll_trim #(.PS_PER_CODE(PS_PER_CODE)) integrator (
    .clk,
    .rst_n(reset_sync),
    .early,
    .enable(trim_enable),
    .search(trim_search),
    .load(trim_load),
    .load_code(trim_load_code),
    .code(trim_code),
    .busy(trim_busy),
    .done(trim_done),
    .tracking(trim_tracking),
    .railed(trim_railed),
    .step_up(trim_step_up),
    .step_down(trim_step_down)
  );

  assign searching = state == STATE_TRIM;

  mdll_lock detector (
    .clk,
    .rst_n(reset_sync),
    .armed,
    .searching,
    .live,
    .settled(trim_tracking && trimmed),
    .count_error,
    .railed(trim_railed),
    .step_up(trim_step_up),
    .step_down(trim_step_down),
    .phase_err,
    .vc_high,
    .vc_low,
    .ref_quiet,
    .ref_loss(ring_div_loss),
    .clear_lost,
    .clear_causes,
    .lock(locked),
    .lost,
    .lose,
    .causes,
    .quiet(ref_quiet_held),
    .quiet_loss(ref_quiet_loss)
  );

  // a stopped reference stops ref_clk too, so the watchdog and the timer take lock and the
  // detector off at once
  assign lock = locked && !ref_missing;
  assign pfd_reset = sequencer_pfd_reset || ref_missing || ref_quiet_held;

  // analog controls change in the low phase of ref_clk, away from the edges that the core compares
  always_ff @(negedge clk or negedge reset_sync)
    if (!reset_sync) begin
      band <= 3'b100;
      trim <= 6'd32;
      icp_range <= 2'd1;
      nsel <= 3'd4;
      inj_en <= 1'b0;
      cp_en <= 1'b0;
      sequencer_pfd_reset <= 1'b1;
      hold <= 1'b1;
      preset <= 2'b01;
    end else begin
      band <= manual ? manual_band : live_band;
      trim <= manual ? manual_trim : trim_code;
      icp_range <= live_icp_range;
      nsel <= 3'((ndiv - 5'd12) >> 1);
      inj_en <= live_inj_en;
      cp_en <= 1'b1;
      sequencer_pfd_reset <= live_pfd_reset;
      hold <= live_hold;
      preset <= live_preset;
    end

endmodule

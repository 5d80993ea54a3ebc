`timescale 1ps / 1fs

// status bits of the logic that the trace reads
`ifndef MDLL_STATE
`define MDLL_STATE control.state
`endif
`ifndef MDLL_LOST
`define MDLL_LOST control.lost
`endif
`ifndef MDLL_SEARCH_FAILED
`define MDLL_SEARCH_FAILED control.search_failed
`endif
`ifndef MDLL_TRIM_FAILED
`define MDLL_TRIM_FAILED control.trim_failed
`endif
`ifndef MDLL_REF_LOST
`define MDLL_REF_LOST control.ref_lost
`endif

module mdll_model (
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       ref_clk
);

  localparam real FIRST_EDGE_PS = 1000.0;
  localparam int LOAD_EDGE = 12;
  localparam int LAUNCH_EDGE = 16;

  real reference_ps, step_ps, slip_ps;
  int step_cycle, stop_cycles, gap_cycle, gap_edges, slip_cycle;
  bit start_locked;

  logic ref_in = 0;
  logic ref_buffered, mux_out, fb, tap, sel, ref_q, fb_q, ring_div, early, up, dn;
  logic phase_err, vc_high, vc_low, ref_quiet;
  logic div_q, div_qb, clk_out;
  real vctrl, pump_ua, trim_ua, error_ps, gain;
  int comparisons;

  // logic outputs and the codes that reach the core
  logic [2:0] band, nsel, core_band;
  logic [5:0] trim;
  logic [1:0] icp_range, preset, core_icp_range, core_preset;
  logic inj_en, cp_en, pfd_reset, hold;
  logic core_inj_en, core_cp_en, core_pfd_reset, core_hold;
  logic start_hold = 1, start_pfd_reset = 1;
  logic [2:0] start_band;
  logic [5:0] start_trim;
  logic [1:0] start_icp_range;

  initial begin
    reference_ps = 1.0e6 / model_params::get("fref_mhz");
    step_ps = model_params::get_or("step_ps", 0.0);
    step_cycle = $rtoi(model_params::get_or("step_cycle", 0.0));
    stop_cycles = $rtoi(model_params::get_or("stop_cycles", 0.0));
    gap_cycle = $rtoi(model_params::get_or("gap_cycle", 0.0));
    gap_edges = $rtoi(model_params::get_or("gap_edges", 0.0));
    slip_cycle = $rtoi(model_params::get_or("slip_cycle", -1.0));
    slip_ps = model_params::get_or("slip_ps", 0.0);
    start_locked = model_params::get_or("start_locked", 0.0) != 0.0;
  end

  // reference, with an optional phase step from edge step_cycle on, gap_edges edges missing from
  // edge gap_cycle on and edge slip_cycle moved by slip_ps (late when positive)
  initial begin
    real edge_ps;
    #(FIRST_EDGE_PS);
    for (int cycle = 0; stop_cycles == 0 || cycle < stop_cycles + gap_edges; cycle++) begin
      edge_ps = FIRST_EDGE_PS + cycle * reference_ps + ((step_ps != 0.0 && cycle >= step_cycle) ? step_ps : 0.0)
              + ((cycle == slip_cycle) ? slip_ps : 0.0);
      if (gap_edges > 0 && cycle >= gap_cycle && cycle < gap_cycle + gap_edges) continue;
      #(edge_ps - $realtime) ref_in = 1;
      #(0.5 * reference_ps) ref_in = 0;
    end
    #(0.5 * reference_ps);
    $finish;
  end

  ref_buffer reference (.ref_in(ref_in), .ref_out(ref_buffered), .ref_clk(ref_clk));

  ring oscillator (.ref_in(ref_buffered), .sel(sel), .vctrl(vctrl), .band(core_band), .mux_out(mux_out), .fb(fb), .tap(tap));

  select_counter counter (
    .clk(mux_out), .ref_in(ref_buffered), .fb(fb), .nsel(nsel), .hold(core_hold), .inj_en(core_inj_en),
    .sel(sel), .ref_q(ref_q), .fb_q(fb_q), .ring_div(ring_div));

  pfd detector (.ref_q(ref_q), .fb_q(fb_q), .ref_clk(ref_clk), .rst(core_pfd_reset), .up(up), .dn(dn), .error_ps(error_ps), .comparisons(comparisons));

  charge_pump pump (.up(up), .dn(dn), .enable(core_cp_en), .range(core_icp_range), .gain(gain), .current_ua(pump_ua));

  trim_dac trimmer (.up(up), .dn(dn), .enable(core_cp_en), .code(trim), .range(core_icp_range), .gain(gain), .current_ua(trim_ua));

  loop_filter filter (.pump_ua(pump_ua), .trim_ua(trim_ua), .preset(core_preset), .vctrl(vctrl));

  sampler decision (.ref_in(ref_buffered), .fb(fb), .early(early));

  divider halver (.clk(tap), .q(div_q), .qb(div_qb));

  output_buffer driver (.in(div_q), .out(clk_out));

  // The lock detector's leaves are built in where their figures are fitted (the logic bench
  // and the bring-up run define MDLL_LOCK_DETECT). Elsewhere the logic sees them quiet.
`ifdef MDLL_LOCK_DETECT
  window_comparator comparators (.vctrl(vctrl), .vc_high(vc_high), .vc_low(vc_low));

  phase_check bounds (.error_ps(error_ps), .comparisons(comparisons), .up(up), .dn(dn), .phase_err(phase_err));

  ref_timer timer (.ref_clk(ref_clk), .ref_quiet(ref_quiet));
`else
  assign vc_high = 1'b0;
  assign vc_low = 1'b0;
  assign phase_err = 1'b0;
  assign ref_quiet = 1'b0;
`endif

  mdll_logic control (
    .clk(ref_clk), .rst_n(rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .early(early), .phase_err(phase_err), .vc_high(vc_high), .vc_low(vc_low), .ref_quiet(ref_quiet), .ring_div(ring_div),
    .band(band), .trim(trim), .icp_range(icp_range), .nsel(nsel),
    .inj_en(inj_en), .cp_en(cp_en), .pfd_reset(pfd_reset), .hold(hold),
    .preset(preset), .lock(lock));

  // A locked start loads the codes through the sequencer's load port once the run bench has
  // started the logic, holds the ring until the low phase before LAUNCH_EDGE and frees the
  // detector after that edge, as the sequencer does at the end of pull-in.
  initial begin
    real period_ps;
    if (model_params::get_or("start_locked", 0.0) != 0.0) begin
      period_ps = 1.0e6 / model_params::get("fref_mhz");
      start_band = 3'($rtoi(model_params::get("start_band")));
      start_icp_range = 2'($rtoi(model_params::get("start_icp_range")));
      start_trim = 6'($rtoi(model_params::get("start_trim")));
      force control.lock_band = start_band;
      force control.lock_icp_range = start_icp_range;
      force control.lock_trim = start_trim;
      #(FIRST_EDGE_PS + (LOAD_EDGE - 0.5) * period_ps) force control.lock_load = 1'b1;
      #(period_ps) force control.lock_load = 1'b0;
      #((LAUNCH_EDGE - LOAD_EDGE - 0.875) * period_ps) start_hold = 0;
      #(0.625 * period_ps) start_pfd_reset = 0;
    end
  end

  always @* begin
    if (start_locked) begin
      core_band = start_band;
      core_icp_range = start_icp_range;
      core_preset = 2'b00;
      core_inj_en = 1;
      core_cp_en = 1;
      core_hold = start_hold;
      core_pfd_reset = start_pfd_reset;
    end else begin
      core_band = band;
      core_icp_range = icp_range;
      core_preset = preset;
      core_inj_en = inj_en;
      core_cp_en = cp_en;
      core_hold = hold;
      core_pfd_reset = pfd_reset;
    end
  end

  // pump gain: scaled, or set so that g takes the forced value at the band's lock point
  function automatic real pump_gain(int band_code, int n, int range_code);
    real lock_vctrl, icp_ua;
    if (!model_params::has("g_force")) return model_params::get_or("gain_scale", 1.0);
    lock_vctrl = model_params::vctrl_for_error(band_code, n, 0.0, 1.0e6 / model_params::get("fref_mhz"));
    icp_ua = 0.5 * (model_params::get($sformatf("icp_up_r%0d_ua", range_code))
                  + model_params::get($sformatf("icp_dn_r%0d_ua", range_code)));
    return model_params::get("g_force") * model_params::get("cf_pf") * model_params::get("fref_mhz")
         / model_params::gain_per_volt(band_code, lock_vctrl) / icp_ua;
  endfunction

  initial #0 gain = pump_gain(int'(core_band), 12 + 2 * int'(nsel), int'(core_icp_range));

  always @(core_band, nsel, core_icp_range) gain = pump_gain(int'(core_band), 12 + 2 * int'(nsel), int'(core_icp_range));

  edge_log edges (.ref_in(ref_buffered), .mux_out(mux_out), .ref_q(ref_q), .fb_q(fb_q), .up(up), .dn(dn), .vctrl(vctrl));

  mdll_model_trace trace (
    .ref_clk(ref_clk), .state(`MDLL_STATE), .band(core_band), .vctrl(vctrl), .icp_range(core_icp_range), .trim(trim),
    .error_ps(error_ps), .comparisons(comparisons), .early(early), .lock(lock), .lost(`MDLL_LOST),
    .search_failed(`MDLL_SEARCH_FAILED), .ring_div(ring_div), .trim_failed(`MDLL_TRIM_FAILED), .ref_lost(`MDLL_REF_LOST),
    .phase_err(phase_err), .vc_high(vc_high), .vc_low(vc_low));

endmodule

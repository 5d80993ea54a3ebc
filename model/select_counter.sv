`timescale 1ps / 1fs

module select_counter (
  input  logic       clk,
  input  logic       ref_in,
  input  logic       fb,
  input  logic [2:0] nsel,
  input  logic       hold,
  input  logic       inj_en,
  output logic       sel,
  output logic       ref_q,
  output logic       fb_q,
  output logic       ring_div
);

  // gate delays that no bench gives; of the qualifiers the loop sees only the skew between them
  localparam real SET_PS = 10.0;
  localparam real QUALIFY_PS = 15.0;
  localparam real DIVIDE_PS = 15.0;

  real sel_delay_ps, skew_ps, div_ppm, div_start_ps, div_phase;
  real window, period_ps, last_clk_ps;
  int count, n;
  logic armed = 0;
  logic div_half = 0;
  logic window_open = 0;
  logic enable;

  initial begin
    sel_delay_ps = model_params::get("sel_delay_ps");
    skew_ps = model_params::get("qualifier_skew_ps");
    div_ppm = model_params::get_or("ring_div_ppm", 0.0);
    div_start_ps = model_params::get_or("ring_div_start_us", 0.0) * 1.0e6;
    window = model_params::get_or("qualifier_window_frac", 0.0);
    period_ps = 0.0;
    last_clk_ps = -1.0e9;
    ring_div = 0;
    ref_q = 0;
    fb_q = 0;
    count = 0;
    div_phase = 0.0;
  end

  assign n = 12 + 2 * int'(nsel);
  assign sel = hold | armed;

  // count rising edges at the mux output, the injected one being count 0
  always @(posedge clk) begin
    if (sel) begin
      count = 0;
      if (!hold) armed <= #(sel_delay_ps) 1'b0;
      if (!hold && window > 0.0 && period_ps > 0.0) begin
        window_open = 1;
        window_open <= #(window * period_ps) 1'b0;
      end
    end else begin
      count = (count + 1) % n;
      period_ps = $realtime - last_clk_ps;
    end
    last_clk_ps = $realtime;

    // ring_div off frequency, from ring_div_start_us on, carries on from the present count
    if (div_ppm == 0.0 || $realtime < div_start_ps) begin
      if (count == 0 || count == 2 * (n / 4)) ring_div <= #(DIVIDE_PS) !ring_div;
      div_phase = real'(count) / n;
      div_half = count >= 2 * (n / 4);
    end else begin
      div_phase += 1.0 / (n * (1.0 + div_ppm * 1.0e-6));
      if (!div_half && div_phase >= 0.5) begin
        div_half = 1;
        ring_div <= #(DIVIDE_PS) !ring_div;
      end
      if (div_phase >= 1.0) begin
        div_phase -= 1.0;
        div_half = 0;
        ring_div <= #(DIVIDE_PS) !ring_div;
      end
    end
  end

  // sel rises in the low phase after count N - 1
  always @(negedge clk) if (!hold && inj_en && count == n - 1) armed <= #(SET_PS) 1'b1;

  // armed follows inj_en while the ring is held, so sel stays high through the release and
  // the held ring waits for the next reference edge
  always @(hold, inj_en) if (hold) armed = inj_en;

  // Both gates are open while sel is high and, with a window, for that share of a ring period
  // after the injected edge, so that a slow ring's own edge still reaches the detector. They
  // gate levels, so a ref already high when sel rises late passes as the window opens.
  assign enable = armed | window_open;

  always @(ref_in, enable, hold) ref_q <= #(QUALIFY_PS) ref_in & enable & !hold;
  always @(fb, enable, hold) fb_q <= #(QUALIFY_PS - skew_ps) fb & enable & !hold;

endmodule

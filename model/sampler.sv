`timescale 1ps / 1fs

// early is fb's level at the reference edge plus the sampler's time offset
module sampler (
  input  logic ref_in,
  input  logic fb,
  output logic early
);

  real offset_ps, delay_ps, ref_time, moment;
  real rise_time[2], fall_time[2];
  int stuck;

  initial begin
    offset_ps = model_params::get("sampler_offset_ps");
    delay_ps = model_params::get("early_delay_ps");
    stuck = $rtoi(model_params::get_or("early_stuck", -1.0));
    if (delay_ps < offset_ps) $fatal(1, "early_delay_ps must exceed sampler_offset_ps");
    rise_time = '{-1.0e9, -1.0e9};
    fall_time = '{-1.0e9, -1.0e9};
    early = 0;
  end

  always @(posedge fb) begin
    rise_time[1] = rise_time[0];
    rise_time[0] = $realtime;
  end

  always @(negedge fb) begin
    fall_time[1] = fall_time[0];
    fall_time[0] = $realtime;
  end

  // the decision is read after the latch delay, by which time both edges have passed
  always @(posedge ref_in) begin
    ref_time = $realtime;
    #(delay_ps);
    moment = ref_time + offset_ps;
    early = ((rise_time[0] <= moment) ? rise_time[0] : rise_time[1]) > ((fall_time[0] <= moment) ? fall_time[0] : fall_time[1]);

    // a case may hold the decision at one level, as a latch stuck by a defect would
    if (stuck >= 0) early = stuck != 0;
  end

endmodule

`timescale 1ps / 1fs

module edge_mux #(
  parameter real SHARE = 0.25
) (
  input  logic ref_in,
  input  logic fb,
  input  logic sel,
  input  real  vb,
  input  real  load,
  output logic out
);

  real delay_ps, edge_delay_ps, period_ps, last_rise_ps;
  real memory_c_ps, memory_a_ps, memory_tau_ps, memory_low_ps, memory_high_ps, change_ps;
  logic in_level = 0;

  // The ring after an injected edge remembers how long the injected period was: the first
  // cell's output, held high for longer, falls from a level nearer the rail. The period that
  // follows an injected edge is longer by c + a (1 - exp(-d / tau)), d being the injected
  // period less the free-running one; it is put on the injected edge's way into the ring.
  initial begin
    memory_c_ps = model_params::get("inject_memory_c_ps");
    memory_a_ps = model_params::get("inject_memory_a_ps");
    memory_tau_ps = model_params::get("inject_memory_tau_ps");
    memory_low_ps = model_params::get("inject_memory_d_low_ps");
    memory_high_ps = model_params::get("inject_memory_d_high_ps");
    last_rise_ps = -1.0e9;
  end

  // Beyond the span that the counter bench measured the curve goes on straight with its slope at
  // the nearer end, for one time constant, and is held from there. Held at the span's end, it
  // read -1.21 ps at ff for an injected period 5.9 ps short, where deck L's ring gave -3.05 ps
  // after the step (doc/notes.rst, The model's step response at ss and ff). A ring pulled far
  // off its period, as at a slip, is not covered by the fit either way.
  function automatic real memory_ps(real change_ps);
    real end_ps, reach_ps;
    end_ps = (change_ps < memory_low_ps) ? memory_low_ps : (change_ps > memory_high_ps) ? memory_high_ps : change_ps;
    reach_ps = change_ps - end_ps;
    if (reach_ps > memory_tau_ps) reach_ps = memory_tau_ps;
    if (reach_ps < -memory_tau_ps) reach_ps = -memory_tau_ps;
    return memory_c_ps + memory_a_ps * (1.0 - $exp(-end_ps / memory_tau_ps))
         + reach_ps * memory_a_ps / memory_tau_ps * $exp(-end_ps / memory_tau_ps);
  endfunction

  always @(vb, load) begin
    period_ps = model_params::ring_period_ps($rtoi(load), vb, $realtime);
    delay_ps = SHARE * 0.5 * period_ps;
  end

  always @(sel, ref_in, fb) begin
    if ((sel ? ref_in : fb) !== in_level) begin
      edge_delay_ps = delay_ps;
      if (!in_level) begin
        // A rising edge; an injected one carries the memory of its period. A launch from hold,
        // more than two periods after the last edge, has none.
        if (sel && $realtime - last_rise_ps < 2.0 * period_ps) begin
          change_ps = $realtime - last_rise_ps - period_ps;
          edge_delay_ps += memory_ps(change_ps);
          if (edge_delay_ps < 0.0) edge_delay_ps = 0.0;
        end
        last_rise_ps = $realtime;
      end
      in_level = sel ? ref_in : fb;
    end
  end

  transport stage (.in(in_level), .delay_ps(edge_delay_ps), .out(out));

endmodule

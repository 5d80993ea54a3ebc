module mdll_lock #(
  parameter int PHASE_CYCLES = 16,
  parameter int PHASE_LIMIT = 8,
  parameter int WINDOW_CYCLES = 8,
  parameter int CLEAN_CYCLES = 16,
  parameter int WALK_CODES = 5,
  parameter int WALK_CYCLES = 192
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       armed,
  input  logic       searching,
  input  logic       live,
  input  logic       settled,
  input  logic       count_error,
  input  logic       railed,
  input  logic       step_up,
  input  logic       step_down,
  input  logic       phase_err,
  input  logic       vc_high,
  input  logic       vc_low,
  input  logic       ref_quiet,
  input  logic       ref_loss,
  input  logic       clear_lost,
  input  logic [7:0] clear_causes,
  output logic       lock,
  output logic       lost,
  output logic       lose,
  output logic [7:0] causes,
  output logic       quiet,
  output logic       quiet_loss
);

  localparam int CAUSE_COUNT = 0;
  localparam int CAUSE_RAIL = 1;
  localparam int CAUSE_PHASE = 2;
  localparam int CAUSE_WINDOW = 3;
  localparam int CAUSE_REFERENCE = 4;
  localparam int CAUSE_WALK = 5;
  localparam int CAUSE_RUNAWAY = 6;
  localparam int CAUSE_SLIP = 7;
  localparam int AGE_BITS = $clog2(WALK_CYCLES + 2);
  localparam logic [AGE_BITS-1:0] AGE_LIMIT = AGE_BITS'(WALK_CYCLES + 1);

  logic phase_sample;
  logic [PHASE_CYCLES-1:0] phase_history;
  logic [$clog2(PHASE_CYCLES + 1)-1:0] phase_total;
  logic high_meta, high_sync, low_meta, low_sync;
  logic [$clog2(WINDOW_CYCLES + 1)-1:0] outside;
  logic [$clog2(CLEAN_CYCLES + 1)-1:0] clean;
  logic quiet_meta, quiet_sync, quiet_taken;
  logic watching, checking, locked, phase_bad, window_bad, slipped;
  logic [AGE_BITS-1:0] move_age [WALK_CODES-1];
  logic [$clog2(WALK_CODES)-1:0] run;
  logic run_down, moved, same_way, walk_start, walking;
  logic [7:0] fault;

  // phase_err settles after the comparison, so it is taken on the falling edge with early
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) phase_sample <= 1'b0;
    else phase_sample <= phase_err;

  // the window comparators run from no clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      high_meta <= 1'b0;
      high_sync <= 1'b0;
      low_meta <= 1'b0;
      low_sync <= 1'b0;
    end else begin
      high_meta <= vc_high;
      high_sync <= high_meta;
      low_meta <= vc_low;
      low_sync <= low_meta;
    end

  // ref_clk itself stops in a reference gap, so the timer's output sets quiet without a clock,
  // and quiet stays set until ref_clk runs again and has taken it
  always_ff @(posedge clk or posedge ref_quiet or negedge rst_n)
    if (!rst_n) quiet <= 1'b0;
    else if (ref_quiet) quiet <= 1'b1;
    else if (quiet_taken) quiet <= 1'b0;

  // The synchroniser is cleared with quiet, so a second gap gives a new loss even when it
  // starts before the chain has drained (ref_clk, and so the chain, stops with it).
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      quiet_meta <= 1'b0;
      quiet_sync <= 1'b0;
      quiet_taken <= 1'b0;
    end else if (quiet_taken) begin
      quiet_meta <= 1'b0;
      quiet_sync <= 1'b0;
      quiet_taken <= 1'b0;
    end else begin
      quiet_meta <= quiet;
      quiet_sync <= quiet_meta;
      quiet_taken <= quiet_sync;
    end

  assign quiet_loss = quiet_sync && !quiet_taken;

  // Phase and window are watched only while the trim is live, since trim off and manual mode
  // hold their codes on purpose. They run in the trim search as well, so a ring that runs
  // away there is not left to end the search at a rail.
  assign watching = armed && live;
  assign checking = live && (armed || searching);

  // Lost needs phase_err in 8 of the last 16 cycles. A settled loop stays within a few ps, far
  // inside the 20 ps bound, and even at the lowest loop gain (0.05) a reference phase step of up
  // to 30 ps decays inside the bound within 8 cycles, so only an error that persists trips it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase_history <= '0;
      phase_total <= '0;
      outside <= '0;
      clean <= '0;
    end else if (!checking) begin
      phase_history <= '0;
      phase_total <= '0;
      outside <= '0;
      clean <= '0;
    end else begin
      phase_history <= {phase_history[PHASE_CYCLES-2:0], phase_sample};
      phase_total <= phase_total + $bits(phase_total)'(phase_sample) - $bits(phase_total)'(phase_history[PHASE_CYCLES-1]);

      // Eight cycles in a row outside the window. The comparators have no hysteresis, and at a
      // threshold the pump's step in a cycle can toggle them; 32 ns is still far shorter than
      // the time that drift takes to carry vctrl from the window edge to a rail.
      if (!(high_sync || low_sync)) outside <= '0;
      else if (outside != $bits(outside)'(WINDOW_CYCLES)) outside <= outside + 1'b1;

      // clean cycles in a row, for lock to rise
      if (phase_sample || high_sync || low_sync) clean <= '0;
      else if (clean != $bits(clean)'(CLEAN_CYCLES)) clean <= clean + 1'b1;
    end

  assign phase_bad = phase_total >= $bits(phase_total)'(PHASE_LIMIT);

  // A gross slip flags two comparisons in a row, where a reference phase step that the loop
  // tracks flags only its first, so lock falls at once and lost keeps its own count.
  assign slipped = phase_sample && phase_history[0];
  assign window_bad = outside == $bits(outside)'(WINDOW_CYCLES);

  // trim walk: the ages of the last WALK_CODES - 1 moves, all of them one way
  assign moved = step_up || step_down;
  assign same_way = run != '0 && run_down == step_down;
  assign walk_start = watching && moved && same_way && run == $bits(run)'(WALK_CODES - 1) &&
                      move_age[WALK_CODES-2] <= AGE_BITS'(WALK_CYCLES);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < WALK_CODES - 1; i++) move_age[i] <= AGE_LIMIT;
      run <= '0;
      run_down <= 1'b0;
      walking <= 1'b0;
    end else if (!watching) begin
      for (int i = 0; i < WALK_CODES - 1; i++) move_age[i] <= AGE_LIMIT;
      run <= '0;
      walking <= 1'b0;
    end else begin
      if (moved) move_age[0] <= '0;
      else if (move_age[0] != AGE_LIMIT) move_age[0] <= move_age[0] + 1'b1;
      for (int i = 1; i < WALK_CODES - 1; i++)
        if (moved) move_age[i] <= (move_age[i-1] == AGE_LIMIT) ? AGE_LIMIT : move_age[i-1] + 1'b1;
        else if (move_age[i] != AGE_LIMIT) move_age[i] <= move_age[i] + 1'b1;

      if (moved) begin
        run_down <= step_down;
        if (!same_way) run <= $bits(run)'(1);
        else if (run != $bits(run)'(WALK_CODES - 1)) run <= run + 1'b1;
      end

      // the walk ends with a move the other way, or when the moves stop for a window
      if (walk_start) walking <= 1'b1;
      else if ((moved && !same_way) || move_age[0] == AGE_LIMIT) walking <= 1'b0;
    end

  assign fault[CAUSE_COUNT] = armed && count_error;
  assign fault[CAUSE_RAIL] = watching && railed;
  assign fault[CAUSE_PHASE] = watching && phase_bad;
  assign fault[CAUSE_WINDOW] = watching && window_bad;
  assign fault[CAUSE_REFERENCE] = armed && (ref_loss || quiet_loss);
  assign fault[CAUSE_WALK] = walk_start;
  assign fault[CAUSE_RUNAWAY] = live && searching && (phase_bad || window_bad);
  assign fault[CAUSE_SLIP] = watching && locked && slipped;

  // The walk and the slip take lock down but start no search. A fast drift walks the trim as a stuck
  // sampler does, and its walk ends on its own; a stuck sampler's walk ends at a rail.
  // A runaway in the trim search starts the search again with lost clear, since lock was
  // never held.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked <= 1'b0;
      lost <= 1'b0;
      lose <= 1'b0;
      causes <= '0;
    end else begin
      if (!(watching && settled) || |fault || lose || walking) locked <= 1'b0;
      else if (clean == $bits(clean)'(CLEAN_CYCLES)) locked <= 1'b1;
      lose <= |fault[CAUSE_REFERENCE:CAUSE_COUNT] || fault[CAUSE_RUNAWAY];
      if (|fault[CAUSE_REFERENCE:CAUSE_COUNT]) lost <= 1'b1;
      else if (clear_lost) lost <= 1'b0;
      causes <= (causes & ~clear_causes) | fault;
    end

  // a stopped reference takes lock off at once
  assign lock = locked && !quiet;

endmodule

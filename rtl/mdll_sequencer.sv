module mdll_sequencer
  import mdll_regs_pkg::*;
#(
  parameter int SETTLE_CYCLES = 8,
  parameter int COUNT_CYCLES = 64,
  parameter int TOP_MIN = 66,
  // window top kept under twice the target (128) by more than the count margin; 121 to 127 not run
  parameter int TOP_MAX = 120,
  parameter int BOTTOM_MAX = 62,
  parameter int COUNT_MARGIN = 2,
  parameter int HOLD_CYCLES = 8,
  parameter int PULL_IN_CYCLES = 256,
  parameter int COUNT_BITS = 10,
  parameter real ICP0_UA = 20.0,
  parameter real ICP1_UA = 28.0,
  parameter real ICP2_UA = 40.0,
  parameter real ICP3_UA = 56.0,
  parameter real CF_PF = 2.0,
  parameter real FREF_MHZ = 250.0,
  parameter real WINDOW_V = 0.40,
  // a band's slope at the lock point is 0.9 to 1.9 times its mean over the window, so g is
  // aimed low enough that the steepest lock point stays under 10 MHz
  parameter real G_TARGET = 0.14
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  restart,
  input  logic                  live,
  input  logic                  manual,
  input  logic [COUNT_BITS-1:0] ring_count,
  input  logic                  trim_done,
  input  logic [5:0]            trim_code,
  input  logic                  lose,
  input  logic                  ref_loss,
  input  logic                  lock_load,
  input  logic [2:0]            lock_band,
  input  logic [1:0]            lock_icp_range,
  input  logic [5:0]            lock_trim,
  output logic [2:0]            state,
  output logic [2:0]            band,
  output logic [1:0]            icp_range,
  output logic                  inj_en,
  output logic                  pfd_reset,
  output logic                  hold,
  output logic [1:0]            preset,
  output logic                  trim_enable,
  output logic                  trim_search,
  output logic                  trim_load,
  output logic [5:0]            trim_load_code,
  output logic                  armed,
  output logic                  count_error,
  output logic                  search_failed,
  output logic                  trim_fail,
  output logic                  trimmed,
  output logic                  stop
);

  localparam logic [1:0] PRESET_OFF = 2'b00;
  localparam logic [1:0] PRESET_MID = 2'b01;
  localparam logic [1:0] PRESET_TOP = 2'b10;
  localparam logic [1:0] PRESET_BOTTOM = 2'b11;

  localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(COUNT_CYCLES);
  localparam int TIMER_BITS = 10;

  // spread of the confirmation counts at which two neighbouring pump codes give g equally far from target
  localparam real SPREAD_UA = G_TARGET * CF_PF * FREF_MHZ * COUNT_CYCLES * WINDOW_V;
  localparam int SPREAD_01 = int'(2.0 * SPREAD_UA / (ICP0_UA + ICP1_UA));
  localparam int SPREAD_12 = int'(2.0 * SPREAD_UA / (ICP1_UA + ICP2_UA));
  localparam int SPREAD_23 = int'(2.0 * SPREAD_UA / (ICP2_UA + ICP3_UA));

  typedef enum logic [1:0] {SAR, CONFIRM_TOP, CONFIRM_BOTTOM} phase_t;
  typedef enum logic [1:0] {METER_IDLE, METER_SETTLE, METER_COUNT} meter_t;

  phase_t phase;
  meter_t meter;
  logic [1:0] sar_bit;
  logic [COUNT_BITS-1:0] fast_count, slow_count, top_count;
  logic fast_seen, slow_seen, neighbour_tried;
  logic [TIMER_BITS-1:0] timer;

  logic meter_go, meter_stop, meter_repeat, meter_done;
  logic [7:0] meter_timer;
  logic [COUNT_BITS-1:0] meter_base, meter_result;

  logic window_bad, begin_search;
  logic result_fast;
  logic [2:0] sar_band, candidate;
  logic [COUNT_BITS-1:0] pick_fast, pick_slow;
  logic pick_fast_seen, pick_slow_seen;

  function automatic logic [1:0] range_for(input logic [COUNT_BITS-1:0] spread);
    if (spread >= COUNT_BITS'(SPREAD_01)) return 2'd0;
    if (spread >= COUNT_BITS'(SPREAD_12)) return 2'd1;
    if (spread >= COUNT_BITS'(SPREAD_23)) return 2'd2;
    return 2'd3;
  endfunction

  // ring_div counts over a window, once or back to back
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meter <= METER_IDLE;
      meter_timer <= '0;
      meter_base <= '0;
      meter_result <= '0;
      meter_done <= 1'b0;
    end else begin
      meter_done <= 1'b0;
      if (meter_stop) begin
        meter <= METER_IDLE;
      end else if (meter_go) begin
        meter <= METER_SETTLE;
        meter_timer <= 8'(SETTLE_CYCLES - 1);
      end else begin
        case (meter)
          METER_SETTLE:
            if (meter_timer == '0) begin
              meter <= METER_COUNT;
              meter_base <= ring_count;
              meter_timer <= 8'(COUNT_CYCLES - 1);
            end else begin
              meter_timer <= meter_timer - 1'b1;
            end
          METER_COUNT:
            if (meter_timer == '0) begin
              meter_done <= 1'b1;
              meter_result <= ring_count - meter_base;
              meter_base <= ring_count;
              meter_timer <= 8'(COUNT_CYCLES - 1);
              if (!meter_repeat) meter <= METER_IDLE;
            end else begin
              meter_timer <= meter_timer - 1'b1;
            end
          default: ;
        endcase
      end
    end

  assign meter_repeat = state == STATE_PULL_IN || state == STATE_TRIM || state == STATE_LOCKED;
  assign window_bad = meter_done && meter_repeat &&
                      (meter_result < TARGET - COUNT_BITS'(COUNT_MARGIN) || meter_result > TARGET + COUNT_BITS'(COUNT_MARGIN));
  assign armed = state == STATE_LOCKED;
  assign count_error = armed && window_bad;

  // a lost lock, a lost reference, a pull-in or trim that loses injection, or a legal NDIV write
  // starts the search again, which manual mode skips for the band as written
  assign begin_search = start && !stop &&
                        (state == STATE_RESET || restart || lose || ref_loss ||
                         (window_bad && (state == STATE_PULL_IN || state == STATE_TRIM)));

  // band nearest the target at mid-window, from the last fast and last slow trial
  assign result_fast = meter_result >= TARGET;
  assign sar_band = result_fast ? band : band & ~(3'd1 << sar_bit);
  assign pick_fast = result_fast ? meter_result : fast_count;
  assign pick_slow = result_fast ? slow_count : meter_result;
  assign pick_fast_seen = result_fast || fast_seen;
  assign pick_slow_seen = !result_fast || slow_seen;

  always_comb begin
    candidate = sar_band;
    if (pick_fast_seen && pick_slow_seen && pick_fast - TARGET > TARGET - pick_slow) candidate = sar_band + 3'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= STATE_RESET;
      phase <= SAR;
      band <= BAND_BAND_RESET;
      icp_range <= 2'd1;
      sar_bit <= 2'd2;
      fast_count <= '0;
      slow_count <= '0;
      top_count <= '0;
      fast_seen <= 1'b0;
      slow_seen <= 1'b0;
      neighbour_tried <= 1'b0;
      timer <= '0;
      meter_go <= 1'b0;
      meter_stop <= 1'b0;
      trim_search <= 1'b0;
      trim_load <= 1'b0;
      trim_load_code <= 6'd32;
      search_failed <= 1'b0;
      trim_fail <= 1'b0;
      trimmed <= 1'b0;
      stop <= 1'b0;
    end else begin
      meter_go <= 1'b0;
      meter_stop <= 1'b0;
      trim_search <= 1'b0;
      trim_load <= 1'b0;
      trim_fail <= 1'b0;
      stop <= 1'b0;

      if (!start) begin
        state <= STATE_RESET;
        meter_stop <= 1'b1;
      end else if (lock_load) begin
        state <= STATE_LOCKED;
        band <= lock_band;
        icp_range <= lock_icp_range;
        trim_load <= 1'b1;
        trim_load_code <= lock_trim;
        trimmed <= 1'b1;
        meter_go <= 1'b1;
      end else if (begin_search && manual) begin
        state <= STATE_PULL_IN;
        timer <= '0;
        search_failed <= 1'b0;
        trimmed <= 1'b0;
        meter_stop <= 1'b1;
      end else if (begin_search) begin
        state <= STATE_SEARCH;
        trimmed <= 1'b0;
        phase <= SAR;
        band <= 3'b100;
        sar_bit <= 2'd2;
        fast_seen <= 1'b0;
        slow_seen <= 1'b0;
        neighbour_tried <= 1'b0;
        search_failed <= 1'b0;
        meter_go <= 1'b1;
      end else begin
        case (state)

          // band search
          STATE_SEARCH:
            if (meter_done) begin
              case (phase)
                SAR: begin
                  if (result_fast) begin
                    fast_count <= meter_result;
                    fast_seen <= 1'b1;
                  end else begin
                    slow_count <= meter_result;
                    slow_seen <= 1'b1;
                  end
                  if (sar_bit == 2'd0) begin
                    band <= candidate;
                    phase <= CONFIRM_TOP;
                  end else begin
                    band <= sar_band | (3'd1 << (sar_bit - 1'b1));
                    sar_bit <= sar_bit - 1'b1;
                  end
                  meter_go <= 1'b1;
                end

                // a band whose window top runs over twice the target gives way to the slower bands in
                // turn, since the pull-in from the top can settle with the ring at twice the target; a
                // band that misses either end gives way once to its neighbour towards the target
                CONFIRM_TOP:
                  if (meter_result > COUNT_BITS'(TOP_MAX)) begin
                    if (band != 3'd7) begin
                      band <= band + 1'b1;
                      neighbour_tried <= 1'b1;
                      meter_go <= 1'b1;
                    end else begin
                      search_failed <= 1'b1;
                      stop <= 1'b1;
                      state <= STATE_RESET;
                    end
                  end else if (meter_result >= COUNT_BITS'(TOP_MIN)) begin
                    top_count <= meter_result;
                    phase <= CONFIRM_BOTTOM;
                    meter_go <= 1'b1;
                  end else if (!neighbour_tried && band != 3'd0) begin
                    band <= band - 1'b1;
                    neighbour_tried <= 1'b1;
                    meter_go <= 1'b1;
                  end else begin
                    search_failed <= 1'b1;
                    stop <= 1'b1;
                    state <= STATE_RESET;
                  end

                CONFIRM_BOTTOM:
                  if (meter_result <= COUNT_BITS'(BOTTOM_MAX)) begin
                    icp_range <= range_for(top_count - meter_result);
                    state <= STATE_PULL_IN;
                    timer <= '0;
                  end else if (!neighbour_tried && band != 3'd7) begin
                    band <= band + 1'b1;
                    neighbour_tried <= 1'b1;
                    phase <= CONFIRM_TOP;
                    meter_go <= 1'b1;
                  end else begin
                    search_failed <= 1'b1;
                    stop <= 1'b1;
                    state <= STATE_RESET;
                  end

                default: ;
              endcase
            end

          // held at the window top, launched by a reference edge, then pulled down
          STATE_PULL_IN: begin
            timer <= timer + 1'b1;
            if (timer == TIMER_BITS'(HOLD_CYCLES + 2)) meter_go <= 1'b1;
            if (timer == TIMER_BITS'(HOLD_CYCLES + PULL_IN_CYCLES)) begin
              if (live) begin
                state <= STATE_TRIM;
                trim_search <= 1'b1;
              end else begin
                state <= STATE_LOCKED;
                trim_load <= 1'b1;
                trim_load_code <= trim_code;
              end
            end
          end

          // offset trim, then the code is preset into the integrator that tracks it in lock. A search
          // that ends at a rail stops the sequencer, since another search would end there too.
          // Trim cleared before the end leaves the code frozen and lock low.
          STATE_TRIM:
            if (trim_done && (trim_code == 6'd0 || trim_code == 6'd63)) begin
              trim_fail <= 1'b1;
              stop <= 1'b1;
              state <= STATE_RESET;
            end else if (trim_done || !live) begin
              state <= STATE_LOCKED;
              trim_load <= 1'b1;
              trim_load_code <= trim_code;
              trimmed <= trim_done;
            end

          // trim made live again before any search completed
          STATE_LOCKED:
            if (live && !trimmed) begin
              state <= STATE_TRIM;
              trim_search <= 1'b1;
            end

          default: ;
        endcase
      end
    end

  // analog controls, registered on the falling edge in the top
  always_comb begin
    hold = 1'b0;
    pfd_reset = 1'b1;
    inj_en = 1'b0;
    preset = PRESET_OFF;
    case (state)
      STATE_RESET: begin
        hold = 1'b1;
        preset = PRESET_MID;
      end
      STATE_SEARCH:
        case (phase)
          CONFIRM_TOP: preset = PRESET_TOP;
          CONFIRM_BOTTOM: preset = PRESET_BOTTOM;
          default: preset = PRESET_MID;
        endcase
      STATE_PULL_IN: begin
        inj_en = 1'b1;
        hold = timer < TIMER_BITS'(HOLD_CYCLES);
        pfd_reset = timer <= TIMER_BITS'(HOLD_CYCLES);
        preset = (timer <= TIMER_BITS'(HOLD_CYCLES)) ? PRESET_TOP : PRESET_OFF;
      end
      default: begin
        inj_en = 1'b1;
        pfd_reset = 1'b0;
      end
    endcase
  end

  assign trim_enable = live && (state == STATE_TRIM || state == STATE_LOCKED);

endmodule

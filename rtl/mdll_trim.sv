module mdll_trim #(
  parameter real PS_PER_CODE = 0.3,
  parameter real RESIDUE_PS = 0.1,
  parameter real G_MIN = 0.05,
  parameter int DECISIONS = 32,
  parameter int TRACK_DECISIONS = 16,
  parameter int TRACK_THRESHOLD = 8,
  parameter int LOAD_SETTLE = 22
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       enable,
  input  logic       search,
  input  logic       load,
  input  logic [5:0] load_code,
  output logic [5:0] code,
  output logic       busy,
  output logic       done,
  output logic       tracking,
  output logic       railed,
  output logic       step_up,
  output logic       step_down
);

  // cycles for a move of this many codes to settle to the residue at the lowest loop gain
  function automatic int settle_cycles(input int codes);
    real cycles;
    cycles = $ln(codes * PS_PER_CODE / RESIDUE_PS) / -$ln(1.0 - G_MIN);
    return (cycles < 2.0) ? 2 : int'($ceil(cycles));
  endfunction

  localparam int SETTLE_1 = settle_cycles(1);
  localparam int SETTLE_2 = settle_cycles(2);
  localparam int SETTLE_4 = settle_cycles(4);
  localparam int SETTLE_8 = settle_cycles(8);
  localparam int SETTLE_16 = settle_cycles(16);
  localparam int SETTLE_32 = settle_cycles(32);
  localparam int WAIT_BITS = 8;
  localparam logic signed [6:0] THRESHOLD = 7'(TRACK_THRESHOLD);

  function automatic logic [WAIT_BITS-1:0] settle_for_bit(input logic [2:0] bit_index);
    case (bit_index)
      3'd0: return WAIT_BITS'(SETTLE_1);
      3'd1: return WAIT_BITS'(SETTLE_2);
      3'd2: return WAIT_BITS'(SETTLE_4);
      3'd3: return WAIT_BITS'(SETTLE_8);
      default: return WAIT_BITS'(SETTLE_16);
    endcase
  endfunction

  typedef enum logic [1:0] {IDLE, SEARCH, TRACK} mode_t;

  mode_t mode;
  logic early_sample;
  logic [2:0] bit_index;
  logic [WAIT_BITS-1:0] wait_count;
  logic [6:0] decision_count;
  logic [6:0] early_count;
  logic signed [6:0] balance;
  logic signed [6:0] balance_next;
  logic last_decision;
  logic too_high;

  // early resolves after the rising edge, so it is taken on the falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) early_sample <= 1'b0;
    else early_sample <= early;

  assign last_decision = decision_count == 7'(DECISIONS - 1);
  assign too_high = (early_count + 7'(early_sample)) > 7'(DECISIONS / 2);
  assign balance_next = early_sample ? balance + 7'sd1 : balance - 7'sd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= IDLE;
      code <= 6'd32;
      bit_index <= 3'd5;
      wait_count <= '0;
      decision_count <= '0;
      early_count <= '0;
      balance <= '0;
      done <= 1'b0;
      tracking <= 1'b0;
      step_up <= 1'b0;
      step_down <= 1'b0;
    end else begin
      done <= 1'b0;
      step_up <= 1'b0;
      step_down <= 1'b0;

      if (load) begin
        mode <= TRACK;
        code <= load_code;
        wait_count <= WAIT_BITS'(LOAD_SETTLE);
        decision_count <= '0;
        balance <= '0;
        tracking <= 1'b0;
      end else if (search && enable) begin
        mode <= SEARCH;
        code <= 6'd32;
        bit_index <= 3'd5;
        wait_count <= (code == 6'd32) ? '0 : WAIT_BITS'(SETTLE_32);
        decision_count <= '0;
        early_count <= '0;
        tracking <= 1'b0;
      end else if (enable && wait_count != '0) begin
        wait_count <= wait_count - 1'b1;
      end else if (enable) begin
        case (mode)

          // successive approximation, one majority vote a bit
          SEARCH: begin
            if (last_decision) begin
              decision_count <= '0;
              early_count <= '0;
              if (bit_index == 3'd0) begin
                code[0] <= !too_high;
                mode <= IDLE;
                done <= 1'b1;
              end else begin
                code[bit_index] <= !too_high;
                code[bit_index - 1'b1] <= 1'b1;
                bit_index <= bit_index - 1'b1;
                wait_count <= settle_for_bit(bit_index - 1'b1);
              end
            end else begin
              decision_count <= decision_count + 1'b1;
              early_count <= early_count + 7'(early_sample);
            end
          end

          // one step for a clear majority of a window, then settle
          TRACK: begin
            tracking <= 1'b1;
            if (decision_count == 7'(TRACK_DECISIONS - 1)) begin
              decision_count <= '0;
              balance <= '0;
              if (balance_next > THRESHOLD && code != 6'd0) begin
                code <= code - 1'b1;
                step_down <= 1'b1;
                wait_count <= WAIT_BITS'(SETTLE_1);
              end else if (balance_next < -THRESHOLD && code != 6'd63) begin
                code <= code + 1'b1;
                step_up <= 1'b1;
                wait_count <= WAIT_BITS'(SETTLE_1);
              end
            end else begin
              decision_count <= decision_count + 1'b1;
              balance <= balance_next;
            end
          end

          default: ;
        endcase
      end
    end
  end

  assign busy = mode == SEARCH;
  assign railed = code == 6'd0 || code == 6'd63;

endmodule

module mdll_registers
  import mdll_regs_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  input  logic       lock,
  input  logic       lost,
  input  logic       search_failed,
  input  logic       trim_fail,
  input  logic       ref_loss,
  input  logic       trim_railed,
  input  logic [2:0] state,
  input  logic [7:0] causes,
  input  logic [2:0] live_band,
  input  logic [5:0] live_trim,
  input  logic       stop,
  output logic       start,
  output logic       trim_en,
  output logic       manual,
  output logic [4:0] ndiv,
  output logic [2:0] band,
  output logic [5:0] trim,
  output logic       trim_failed,
  output logic       ref_lost,
  output logic       restart,
  output logic       clear_lost,
  output logic [7:0] clear_causes
);

  logic write_ctrl, write_ndiv, write_status, write_band, write_trim, write_loss;
  logic ndiv_legal;
  logic bad_n;

  assign write_ctrl = we && addr == CTRL_ADDR;
  assign write_ndiv = we && addr == NDIV_ADDR;
  assign write_status = we && addr == STATUS_ADDR;
  assign write_band = we && addr == BAND_ADDR;
  assign write_trim = we && addr == TRIM_ADDR;
  assign write_loss = we && addr == LOSS_ADDR;

  // the whole byte is checked, so a value with high bits set is refused too
  assign ndiv_legal = !wdata[0] && wdata >= 8'(NDIV_N_MIN) && wdata <= 8'(NDIV_N_MAX);

  assign restart = write_ndiv && ndiv_legal;
  assign clear_lost = write_status && wdata[STATUS_LOST_LSB];
  assign clear_causes = {8{write_loss}} & {wdata[LOSS_SLIP_LSB], wdata[LOSS_RUNAWAY_LSB], wdata[LOSS_WALK_LSB],
                                            wdata[LOSS_REFERENCE_LSB], wdata[LOSS_WINDOW_LSB], wdata[LOSS_PHASE_LSB],
                                            wdata[LOSS_RAIL_LSB], wdata[LOSS_COUNT_LSB]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start <= CTRL_START_RESET;
      trim_en <= CTRL_TRIM_EN_RESET;
      manual <= CTRL_MANUAL_RESET;
      ndiv <= NDIV_N_RESET;
      bad_n <= STATUS_BAD_N_RESET;
      band <= BAND_BAND_RESET;
      trim <= TRIM_TRIM_RESET;
      trim_failed <= STATUS_TRIM_FAILED_RESET;
      ref_lost <= STATUS_REF_LOST_RESET;
    end else begin

      // start is refused while the last NDIV write was refused
      if (stop) start <= 1'b0;
      else if (write_ctrl) start <= wdata[CTRL_START_LSB] && (start || !bad_n);
      if (write_ctrl) begin
        trim_en <= wdata[CTRL_TRIM_EN_LSB];
        manual <= wdata[CTRL_MANUAL_LSB];
      end

      // sticky status, a new event wins over a clear in the same cycle
      if (trim_fail) trim_failed <= 1'b1;
      else if (write_status && wdata[STATUS_TRIM_FAILED_LSB]) trim_failed <= 1'b0;
      if (ref_loss) ref_lost <= 1'b1;
      else if (write_status && wdata[STATUS_REF_LOST_LSB]) ref_lost <= 1'b0;

      if (write_ndiv) begin
        bad_n <= !ndiv_legal;
        if (ndiv_legal) ndiv <= wdata[NDIV_N_LSB +: NDIV_N_WIDTH];
      end

      // mirrors of the live codes until manual is set
      if (!manual) band <= live_band;
      else if (write_band) band <= wdata[BAND_BAND_LSB +: BAND_BAND_WIDTH];
      if (!manual) trim <= live_trim;
      else if (write_trim) trim <= wdata[TRIM_TRIM_LSB +: TRIM_TRIM_WIDTH];
    end

  always_comb begin
    rdata = '0;
    case (addr)
      CTRL_ADDR: begin
        rdata[CTRL_START_LSB] = start;
        rdata[CTRL_TRIM_EN_LSB] = trim_en;
        rdata[CTRL_MANUAL_LSB] = manual;
      end
      NDIV_ADDR: rdata[NDIV_N_LSB +: NDIV_N_WIDTH] = ndiv;
      STATUS_ADDR: begin
        rdata[STATUS_LOCK_LSB] = lock;
        rdata[STATUS_LOST_LSB] = lost;
        rdata[STATUS_SEARCH_FAILED_LSB] = search_failed;
        rdata[STATUS_TRIM_FAILED_LSB] = trim_failed;
        rdata[STATUS_REF_LOST_LSB] = ref_lost;
        rdata[STATUS_TRIM_RAILED_LSB] = trim_railed;
        rdata[STATUS_BAD_N_LSB] = bad_n;
      end
      BAND_ADDR: rdata[BAND_BAND_LSB +: BAND_BAND_WIDTH] = manual ? band : live_band;
      TRIM_ADDR: rdata[TRIM_TRIM_LSB +: TRIM_TRIM_WIDTH] = manual ? trim : live_trim;
      SEQUENCER_ADDR: rdata[SEQUENCER_STATE_LSB +: SEQUENCER_STATE_WIDTH] = state;
      LOSS_ADDR: begin
        rdata[LOSS_COUNT_LSB] = causes[0];
        rdata[LOSS_RAIL_LSB] = causes[1];
        rdata[LOSS_PHASE_LSB] = causes[2];
        rdata[LOSS_WINDOW_LSB] = causes[3];
        rdata[LOSS_REFERENCE_LSB] = causes[4];
        rdata[LOSS_WALK_LSB] = causes[5];
        rdata[LOSS_RUNAWAY_LSB] = causes[6];
        rdata[LOSS_SLIP_LSB] = causes[7];
      end
      default: ;
    endcase
  end

endmodule

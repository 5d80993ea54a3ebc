`timescale 1ps / 1fs

// reset, then a start as software would do it (NDIV first where the case sets ndiv, trim_en unless
// the case clears it); prints the lock time
module mdll_model_run;

  localparam int RESET_CYCLES = 4;
  localparam int START_DELAY = 3;
  localparam logic [7:0] CTRL_START = 8'b0000_0001;
  localparam logic [7:0] CTRL_TRIM_EN = 8'b0000_0010;

  logic rst_n = 0;
  logic [3:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0;
  logic reg_we = 0;
  logic [7:0] reg_rdata;
  logic lock, ref_clk;
  real release_ps;
  int cycle = 0;
  bit locked_once = 0;

  mdll_model model (.*);

  always @(posedge ref_clk) cycle++;

  initial begin
    repeat (RESET_CYCLES) @(negedge ref_clk);
    rst_n = 1;
    release_ps = $realtime;
    repeat (START_DELAY) @(negedge ref_clk);
    if (model_params::has("ndiv")) begin
      reg_addr = mdll_regs_pkg::NDIV_ADDR;
      reg_wdata = 8'($rtoi(model_params::get("ndiv")));
      reg_we = 1;
      @(negedge ref_clk);
      reg_we = 0;
    end
    reg_addr = 0;
    reg_wdata = CTRL_START | (model_params::get_or("trim_en", 1.0) != 0.0 ? CTRL_TRIM_EN : 8'b0);
    reg_we = 1;
    @(negedge ref_clk);
    reg_we = 0;
  end

  always @(posedge lock) begin
    if (!locked_once) begin
      locked_once = 1;
      $display("lock_cycle = %0d", cycle);
      $display("lock_time_us = %.4f", ($realtime - release_ps) / 1.0e6);
    end
  end

  final begin
    $display("cycles = %0d", cycle);
    if (!locked_once) $display("lock never asserted");
  end

endmodule

`timescale 1ns/1ps

module reset_test;

  localparam real TREF_NS = 4.0;
  localparam real RING_DIV_NS = 4.0;

  int cycles;
  int unknowns;
  int cycle;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic [3:0] reg_addr = 'x;
  logic [7:0] reg_wdata = 'x;
  logic reg_we = 1'bx;
  logic early = 1'bx;
  logic phase_err = 1'bx;
  logic vc_high = 1'bx;
  logic vc_low = 1'bx;
  logic ref_quiet = 1'bx;
  logic ring_div = 1'bx;

  logic [7:0] reg_rdata;
  logic [2:0] band;
  logic [5:0] trim;
  logic [1:0] icp_range;
  logic [2:0] nsel;
  logic inj_en, cp_en, pfd_reset, hold;
  logic [1:0] preset;
  logic lock;

  logic [33:0] outputs;

  mdll_logic dut (.*);

  assign outputs = {reg_rdata, band, trim, icp_range, nsel, inj_en, cp_en, pfd_reset, hold, preset, lock};

  function automatic int unknown_bits(input logic [33:0] value);
    int count = 0;
    for (int i = 0; i < 34; i++) if ($isunknown(value[i])) count++;
    return count;
  endfunction

  always #(TREF_NS / 2) clk = !clk;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 200;
    unknowns = 0;

    // inputs unknown, clock running
    repeat (3) @(posedge clk);

    // reset with the inputs driven
    #1 rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    early = 1'b0;
    phase_err = 1'b0;
    vc_high = 1'b0;
    vc_low = 1'b0;
    ref_quiet = 1'b0;
    ring_div = 1'b0;
    // outputs must be known in reset too, from the first falling edge after it is asserted
    repeat (4) begin
      @(negedge clk);
      #(TREF_NS / 4);
      unknowns += unknown_bits(outputs);
    end
    @(posedge clk);
    #1 rst_n = 1'b1;

    // count over the cycles after reset, reading every address and starting the loop
    for (cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      #1;
      reg_addr = 4'(cycle % 16);
      reg_we = cycle == 20;
      reg_wdata = 8'h03;
      early = cycle[2];
      phase_err = cycle[3];
      vc_high = cycle[4];
      vc_low = cycle[5];
      #(TREF_NS / 2);
      unknowns += unknown_bits(outputs);
    end
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_cycles = %0d", cycles);
    $finish;
  end

  // ring_div at the reference rate once the inputs are driven, off phase from clk
  initial begin
    wait (rst_n === 1'b0);
    #0.7;
    forever #(RING_DIV_NS / 2) ring_div = !ring_div;
  end

endmodule

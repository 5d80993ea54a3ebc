`timescale 1ns / 1ps

module lock_rules;

  logic clk = 1'b0, rst_n = 1'b0;
  logic armed = 1'b0, searching = 1'b0, settled = 1'b0;
  logic step_up = 1'b0, step_down = 1'b0, phase_err = 1'b0, vc_low = 1'b0;
  logic lock, lost, lose, quiet, quiet_loss;
  logic [7:0] causes;
  int cycle = 0;

  mdll_lock detector (
    .clk, .rst_n, .armed, .searching, .live(1'b1), .settled, .count_error(1'b0), .railed(1'b0),
    .step_up, .step_down, .phase_err, .vc_high(1'b0), .vc_low, .ref_quiet(1'b0), .ref_loss(1'b0),
    .clear_lost(1'b0), .clear_causes(8'd0), .lock, .lost, .lose, .causes, .quiet, .quiet_loss);

  always #2 clk = !clk;
  always @(posedge clk) cycle <= cycle + 1;

  // every change of the outputs, by cycle
  always @(lock) $display("lock %0d %0d", lock, cycle);
  always @(lost) $display("lost %0d %0d", lost, cycle);
  always @(posedge lose) $display("lose 1 %0d", cycle);
  always @(causes) $display("causes %0d %0d", causes, cycle);

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic restart(input string name, input bit arm, input bit search);
    @(negedge clk);
    rst_n = 1'b0;
    {armed, searching, settled, step_up, step_down, phase_err, vc_low} = '0;
    wait_cycles(2);
    rst_n = 1'b1;
    armed = arm;
    searching = search;
    settled = arm;
    $display("case %s %0d", name, cycle);
  endtask

  // phase flags in a row, set between two falling edges so that each is sampled once
  task automatic flags(input int count, input int gap);
    @(posedge clk);
    #1 phase_err = 1'b1;
    $display("flag %0d %0d", count, cycle);
    repeat (count) @(negedge clk);
    @(posedge clk);
    #1 phase_err = 1'b0;
    $display("clear %0d", cycle);
    wait_cycles(gap);
  endtask

  // one integrator move, up or down, then a wait
  task automatic move(input bit down, input int gap);
    @(negedge clk);
    step_down = down;
    step_up = !down;
    $display("move %0d %0d", down, cycle);
    @(negedge clk);
    {step_up, step_down} = '0;
    wait_cycles(gap - 1);
  endtask

  initial begin
    restart("clean", 1, 0);
    phase_err = 1'b1;
    wait_cycles(6);
    phase_err = 1'b0;
    $display("clear %0d", cycle);
    wait_cycles(10);
    phase_err = 1'b1;
    wait_cycles(1);
    phase_err = 1'b0;
    $display("clear %0d", cycle);
    wait_cycles(30);

    restart("walk_down", 1, 0);
    wait_cycles(30);
    repeat (6) move(1, 38);
    wait_cycles(300);

    restart("walk_up", 1, 0);
    wait_cycles(30);
    repeat (6) move(0, 38);
    wait_cycles(300);

    restart("slow_walk", 1, 0);
    wait_cycles(30);
    repeat (8) move(1, 49);
    wait_cycles(50);

    restart("dither", 1, 0);
    wait_cycles(30);
    repeat (4) move(1, 38);
    move(0, 38);
    repeat (4) move(1, 38);
    wait_cycles(50);

    restart("slip", 1, 0);
    wait_cycles(30);
    flags(1, 30);
    flags(2, 40);

    restart("runaway", 0, 1);
    wait_cycles(4);
    vc_low = 1'b1;
    wait_cycles(20);
    vc_low = 1'b0;

    restart("locked_window", 1, 0);
    wait_cycles(4);
    vc_low = 1'b1;
    wait_cycles(20);
    vc_low = 1'b0;
    wait_cycles(4);
    $display("done %0d", cycle);
    $finish;
  end

endmodule

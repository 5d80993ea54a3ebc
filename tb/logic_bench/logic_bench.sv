`timescale 1ps / 1ps

module logic_bench;

  localparam int OP_WRITE = 0;
  localparam int OP_READ  = 1;
  localparam int OP_RUN   = 2;
  localparam int OP_POLL  = 3;
  localparam int OP_RESET = 4;
  localparam int OP_PIN   = 5;
  localparam int OP_MARK  = 6;
  localparam int OP_STICK = 7;

  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock, ref_clk;
  logic       stuck_level = 1'b0;

  mdll_model dut (
    .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata), .lock(lock), .ref_clk(ref_clk));

  // numbered as the model's trace numbers its rows
  int cycle = -1;
  always @(posedge ref_clk) cycle <= cycle + 1;

  // inputs change on the falling edge, half a period clear of the logic's sampling edge
  task automatic idle(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  task automatic write_register(input int address, input int data);
    @(negedge ref_clk);
    reg_addr = address[3:0];
    reg_wdata = data[7:0];
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  // the address is held for a whole cycle, so registered read data has settled too
  task automatic read_register(input int address, output int data);
    @(negedge ref_clk);
    reg_addr = address[3:0];
    @(negedge ref_clk);
    data = int'(reg_rdata);
  endtask

  task automatic report(input int id, input bit pass, input int value);
    $display("check %0d %s %0d %0d", id, pass ? "pass" : "fail", cycle, value);
  endtask

  int steps, op, a, b, c, d, e, data, first, count;
  string path, line;
  bit found;

  initial begin
    if (!$value$plusargs("steps=%s", path)) begin
      $display("error: no +steps file");
      $finish;
    end
    steps = $fopen(path, "r");
    if (steps == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end

    // the logic synchronises rst_n, so it ignores the port for two cycles after the release
    idle(4);
    rst_n = 1'b1;
    idle(4);

    count = 0;
    while ($fgets(line, steps) > 0) begin
      if ($sscanf(line, "%d %d %d %d %d %d", op, a, b, c, d, e) != 6) begin
        $display("error: bad step line %0d: %s", count + 1, line);
        $finish;
      end
      count++;

      case (op)
        OP_WRITE: write_register(a, b);

        OP_READ: begin
          read_register(a, data);
          report(d, (data & b) == c, data);
        end

        OP_RUN: idle(a);

        OP_POLL: begin
          found = 1'b0;
          first = cycle;
          while (!found && cycle - first < d) begin
            read_register(a, data);
            found = (data & b) == c;
          end
          report(e, found, data);
        end

        OP_RESET: begin
          @(negedge ref_clk);
          rst_n = 1'b0;
          idle(a);
          rst_n = 1'b1;
          idle(4);
        end

        OP_PIN: begin
          found = 1'b0;
          first = cycle;
          while (!found && cycle - first < b) begin
            @(negedge ref_clk);
            found = lock == a[0];
          end
          report(c, found, int'(lock));
        end

        OP_MARK: $display("mark %0d %0d", a, cycle);

        // The sampler's decision is held from here on, as a latch stuck by a defect would hold it.
        // It is forced from a variable, since under Verilator 5.046 a constant forced in each
        // branch of an if held early at 0 for both levels.
        OP_STICK: begin
          @(negedge ref_clk);
          stuck_level = a[0];
          force dut.early = stuck_level;
          $display("mark %0d %0d", b, cycle);
        end

        default: begin
          $display("error: unknown step %0d", op);
          $finish;
        end
      endcase
    end

    $fclose(steps);
    $display("done %0d %0d", count, cycle);
    $finish;
  end

endmodule

`timescale 1ns/1ps

module donvec_logic_reset_tb;

  logic        clk;
  logic        rst_n;
  logic [3:0]  sym;
  logic [1:0]  mode;
  logic        squelch;
  logic        test_en;
  logic        test_q;
  wire  [23:0] steering;
  wire         tie;

  int unknown = 0;
  int failures = 0;

  donvec_logic dut (.*);

  task automatic check(input string state);
    logic [2:0] group;
    for (int g = 0; g < 8; g++) begin
      group = steering[3*g +: 3];
      for (int b = 0; b < 3; b++)
        if ($isunknown(group[b]))
          unknown++;
      if (!$isunknown(group) && group != 3'b100) begin
        failures++;
        $display("FAIL %s: group %0d is %b, not at its dump", state, g, group);
      end
    end
    if ($isunknown(steering))
      $display("FAIL %s: steering %b", state, steering);

    // the quads' tails are tied while the units sit at the dump
    if ($isunknown(tie))
      unknown++;
    else if (tie !== 1'b1) begin
      failures++;
      $display("FAIL %s: tie is %b, not high", state, tie);
    end
  endtask

  // power-up with every input unknown, then reset alone
  initial begin
    #10;
    rst_n = 1'b0;
    #2;
    check("reset before any clock");

    // clock running, data still unknown
    clk = 1'b0;
    repeat (4) #10 clk = ~clk;
    #5;
    check("reset after two clock edges");

    $display("unknown_after_reset = %0d", unknown);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`timescale 1ns/1ps

module donvec_logic_tb;

  localparam int REPORTED = 20;
  localparam real PI = 3.14159265358979;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [3:0]  sym = 4'd0;
  logic [1:0]  mode = 2'd0;
  logic        squelch = 1'b0;
  logic        test_en = 1'b0;
  logic        test_q = 1'b0;
  wire  [23:0] steering;
  wire         tie;

  int failures = 0;
  int checks = 0;
  bit watching = 1'b0;

  // states 0 to 15 are the codes, 16 is every group at its dump
  localparam int DUMPED = 16;
  bit normal_before = 1'b0;
  int state_before;
  bit live_before = 1'b0;
  int mode_before = 0;
  bit transitions [17][17];
  bit mode_changes [4][4];

  donvec_logic dut (.*);

  always #10 clk = ~clk;

  // units of the 5, 4, 3 and 1 unit groups
  function automatic int group_units(input int g);
    return g == 0 ? 5 : g == 1 ? 4 : g == 2 ? 3 : 1;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORTED)
      $display("FAIL at %0t: %s", $realtime, message);
  endtask

  // points of the scheme: 16-PSK, 8-PSK, QPSK, BPSK
  function automatic int points(input int m);
    return 16 >> m;
  endfunction

  // symbol k of mode m sits at 360 / points x (k mod points) deg
  function automatic real nominal_deg(input int k, input int m);
    return 360.0 / points(m) * (k % points(m));
  endfunction

  // signed units of one array, round(13 x value) with the sign of the value
  function automatic int reference_units(input real degrees, input bit sine);
    real angle;
    real value;
    angle = degrees * PI / 180.0;
    value = sine ? $sin(angle) : $cos(angle);
    return int'(13.0 * value);
  endfunction

  // thermometer order, 5-unit group first
  function automatic logic [11:0] reference_lines(input int units);
    int magnitude;
    int sum;
    logic [11:0] lines;
    magnitude = units < 0 ? -units : units;
    sum = 0;
    for (int g = 0; g < 4; g++) begin
      if (sum + group_units(g) <= magnitude) begin
        sum += group_units(g);
        lines[3*g +: 3] = units < 0 ? 3'b010 : 3'b001;
      end else begin
        lines[3*g +: 3] = 3'b100;
      end
    end
    if (sum != magnitude)
      $fatal(1, "reference: %0d units are no thermometer sum", units);
    return lines;
  endfunction

  function automatic string group_problems(input logic [11:0] lines);
    string problems;
    logic [2:0] group;
    problems = "";

    // Each group is copied before the tests, because Icarus 13 returns wrong $countones and
    // $isunknown values for a variable part-select.
    for (int g = 0; g < 4; g++) begin
      group = lines[3*g +: 3];
      if ($isunknown(group) || $countones(group) != 1)
        problems = {problems, $sformatf(" group %0d is %b", g, group)};
    end
    return problems;
  endfunction

  function automatic int decoded_units(input logic [11:0] lines);
    int units;
    units = 0;
    for (int g = 0; g < 4; g++) begin
      if (lines[3*g])
        units += group_units(g);
      else if (lines[3*g + 1])
        units -= group_units(g);
    end
    return units;
  endfunction

  task automatic check_array(input string state, input string name, input logic [11:0] lines,
                             input int units);
    string problems;
    problems = group_problems(lines);
    if (problems == "" && decoded_units(lines) != units)
      problems = $sformatf(" %0d units, expected %0d", decoded_units(lines), units);
    else if (problems == "" && lines != reference_lines(units))
      problems = $sformatf(" groups %b, expected %b", lines, reference_lines(units));
    checks++;
    if (problems != "")
      fail($sformatf("%s, %s array:%s", state, name, problems));
  endtask

  task automatic check_state(input string state, input int i_units, input int q_units);
    check_array(state, "I", steering[11:0], i_units);
    check_array(state, "Q", steering[23:12], q_units);
  endtask

  task automatic check_tie(input string state, input bit expected);
    checks++;
    if (tie !== expected)
      fail($sformatf("%s: tie is %b, expected %b", state, tie, expected));
  endtask

  // drive one cycle and check it
  task automatic step(input int k, input bit test, input bit q, input bit reset = 1'b0,
                      input int m = 0, input bit quiet = 1'b0);
    string state;
    int i_units;
    int q_units;
    int code;
    bit dumped;

    @(negedge clk);
    #5;
    sym = k[3:0];
    mode = m[1:0];
    squelch = quiet;
    test_en = test;
    test_q = q;
    rst_n = !reset;
    state = $sformatf("sym %0d mode %0d squelch %0b test_en %0b test_q %0b rst_n %0b",
                      k, m, quiet, test, q, !reset);

    if (reset) begin
      #4;
      check_state({state, " before the clock"}, 0, 0);
      check_tie({state, " before the clock"}, 1'b1);
    end

    dumped = reset || quiet;
    i_units = dumped || (test && q) ? 0 : reference_units(nominal_deg(k, m), 1'b0);
    q_units = dumped || (test && !q) ? 0 : reference_units(nominal_deg(k, m), 1'b1);
    @(posedge clk);
    #9;
    check_state(state, i_units, q_units);
    check_tie(state, dumped);

    code = dumped ? DUMPED : int'(nominal_deg(k, m) / 22.5);
    if (normal_before && !test && !reset)
      transitions[state_before][code] = 1'b1;
    if (live_before && !test && !dumped)
      mode_changes[mode_before][m] = 1'b1;
    normal_before = !test && !reset;
    live_before = !test && !dumped;
    state_before = code;
    mode_before = m;
  endtask

  // one symbol of mode m, squelch off
  task automatic symbol(input int k, input int m);
    step(k, 1'b0, 1'b0, 1'b0, m);
  endtask

  // squelch on with this symbol, mode and test mode
  task automatic squelched(input int k, input int m, input bit test = 1'b0, input bit q = 1'b0);
    step(k, test, q, 1'b0, m, 1'b1);
  endtask

  // A group with no line high leaves its units without a path and kicks the bias lines, so
  // one-hot is also judged whenever the outputs move. The check waits 1 ps, so that changes
  // within one time step, which last no time, are judged once they have settled.
  always @(steering or tie)
    if (watching) begin
      #0.001;
      if (group_problems(steering[11:0]) != "" || group_problems(steering[23:12]) != "")
        fail($sformatf("steering %b between samples", steering));
      if ($isunknown(tie))
        fail("tie unknown between samples");
    end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    rst_n = 1'b0;

    // reset from time zero
    #5;
    check_state("reset from time zero", 0, 0);
    watching = 1'b1;
    step(3, 1'b0, 1'b0, 1'b1);
    step(9, 1'b0, 1'b0, 1'b1);

    // every code-to-code pair, test_q toggling without effect
    for (int from = 0; from < 16; from++)
      for (int to = 0; to < 16; to++) begin
        step(from, 1'b0, to[0]);
        step(to, 1'b0, from[0]);
      end

    // every code in either test mode
    for (int q = 0; q < 2; q++)
      for (int k = 0; k < 16; k++)
        step(k, 1'b1, q[0]);

    // into and out of test mode
    for (int k = 0; k < 16; k++) begin
      step(k, 1'b0, 1'b0);
      step(k, 1'b1, 1'b0);
      step((k + 5) % 16, 1'b0, 1'b1);
      step(k, 1'b1, 1'b1);
      step((k + 3) % 16, 1'b1, 1'b0);
      step(k, 1'b0, 1'b0);
    end

    // reset in the middle of operation, in normal and in test mode
    step(1, 1'b0, 1'b0);
    step(6, 1'b0, 1'b0, 1'b1);
    step(14, 1'b0, 1'b0, 1'b1);
    step(14, 1'b0, 1'b0);
    step(11, 1'b1, 1'b1);
    step(11, 1'b1, 1'b1, 1'b1);
    step(2, 1'b1, 1'b0);
    step(2, 1'b1, 1'b0, 1'b1);
    step(7, 1'b0, 1'b0);

    // every symbol of every mode, unused bits set and cleared, after a symbol of every mode,
    // with the mode changing on the same edge as the symbol and alone
    for (int m = 0; m < 4; m++)
      for (int from = 0; from < 4; from++)
        for (int k = 0; k < 16; k++) begin
          symbol((7 * k + 3 * from + 5) % 16, from);
          symbol(k, m);
          symbol(k, from);
          symbol(k, m);
        end

    // squelch into and out of every code, the symbol and mode changing on the same edges
    for (int k = 0; k < 16; k++) begin
      symbol(k, 0);
      squelched((k + 5) % 16, k % 4);
      squelched(k, (k + 1) % 4);
      symbol((k + 9) % 16, 0);
      squelched(k, 0);
      symbol(k, 0);
    end

    // squelch in every mode, the symbol held
    for (int m = 0; m < 4; m++)
      for (int k = 0; k < 16; k++) begin
        symbol(k, m);
        squelched(k, m);
        symbol(k, m);
      end

    // squelch over the test mode, into and out of both halves
    for (int q = 0; q < 2; q++)
      for (int k = 0; k < 16; k++) begin
        step(k, 1'b1, q[0]);
        squelched(k, k % 4, 1'b1, q[0]);
        step((k + 3) % 16, 1'b1, q[0]);
        squelched((k + 6) % 16, 0, 1'b1, !q[0]);
        squelched(k, 0, 1'b0, q[0]);
        step(k, 1'b1, !q[0]);
      end

    // reset with squelch on and off, and squelch held through its release
    symbol(5, 1);
    step(5, 1'b0, 1'b0, 1'b1, 1, 1'b1);
    squelched(5, 1);
    step(3, 1'b0, 1'b0, 1'b1, 2, 1'b0);
    step(3, 1'b0, 1'b0, 1'b1, 2, 1'b1);
    squelched(3, 2);
    symbol(3, 2);
    step(1, 1'b1, 1'b1, 1'b1, 3, 1'b1);
    symbol(1, 3);

    @(negedge clk);
    watching = 1'b0;

    for (int from = 0; from < 17; from++)
      for (int to = 0; to < 17; to++)
        if (!transitions[from][to] && (from < DUMPED || to < DUMPED))
          fail($sformatf("transition from state %0d to %0d never ran", from, to));
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (!mode_changes[from][to])
          fail($sformatf("no symbol of mode %0d followed one of mode %0d", to, from));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

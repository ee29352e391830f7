module donvec_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  sym,
  input  logic [1:0]  mode,
  input  logic        squelch,
  input  logic        test_en,
  input  logic        test_q,
  output logic [23:0] steering,
  output logic        tie
);

  // groups used by |cos(k x 22.5 deg)|: 13, 12, 9, 5, 0 units
  function automatic logic [3:0] cos_groups(input logic [3:0] k);
    case (k[2:0])
      3'd0:         cos_groups = 4'b1111;
      3'd1, 3'd7:   cos_groups = 4'b0111;
      3'd2, 3'd6:   cos_groups = 4'b0011;
      3'd3, 3'd5:   cos_groups = 4'b0001;
      default:      cos_groups = 4'b0000;
    endcase
  endfunction

  // 16-PSK, 8-PSK, QPSK and BPSK share the sixteen codes
  function automatic logic [3:0] mode_code(input logic [1:0] m, input logic [3:0] k);
    case (m)
      2'd0:    mode_code = k;
      2'd1:    mode_code = {k[2:0], 1'b0};
      2'd2:    mode_code = {k[1:0], 2'b0};
      default: mode_code = {k[0], 3'b0};
    endcase
  endfunction

  // per group {dump, negative, positive}
  function automatic logic [11:0] array_lines(input logic [3:0] used, input logic negative,
                                              input logic enable);
    for (int g = 0; g < 4; g++) begin
      if (enable && used[g])
        array_lines[3*g +: 3] = negative ? 3'b010 : 3'b001;
      else
        array_lines[3*g +: 3] = 3'b100;
    end
  endfunction

  logic [3:0]  code;
  logic [3:0]  code_sin;
  logic [3:0]  code_cos_sign;
  logic        i_enable;
  logic        q_enable;
  logic [23:0] steering_next;

  assign code = mode_code(mode, sym);

  // sin(k) is cos(k - 4). Bit 3 of k + 4 is the sign of cos(k), except at
  // k = 4 and 12, where no group is used and the sign does not matter.
  assign code_sin      = code - 4'd4;
  assign code_cos_sign = code + 4'd4;

  // squelch overrides the test mode
  assign i_enable = !squelch && (!test_en || !test_q);
  assign q_enable = !squelch && (!test_en || test_q);

  assign steering_next[11:0]  = array_lines(cos_groups(code), code_cos_sign[3], i_enable);
  assign steering_next[23:12] = array_lines(cos_groups(code_sin), code[3], q_enable);

  // no decoding after these flops, so all 24 lines and the tie move on the same edge. The flow
  // keeps set flops out, because they miss the 1.5 ns clock-to-steering budget at the slow corner,
  // so each dump line and the tie leave a reset flop through one inverter.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      steering <= {8{3'b100}};
      tie      <= 1'b1;
    end else begin
      steering <= steering_next;
      tie      <= squelch;
    end
  end

endmodule

`include "disciplines.vams"
`include "constants.vams"

module donvec_model(lo_ip, lo_in, lo_qp, lo_qn, op, on, vdd, vss,
                    s0, s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11,
                    s12, s13, s14, s15, s16, s17, s18, s19, s20, s21, s22, s23);
inout lo_ip, lo_in, lo_qp, lo_qn, op, on, vdd, vss;
inout s0, s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11;
inout s12, s13, s14, s15, s16, s17, s18, s19, s20, s21, s22, s23;
electrical lo_ip, lo_in, lo_qp, lo_qn, op, on, vdd, vss;
electrical s0, s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11;
electrical s12, s13, s14, s15, s16, s17, s18, s19, s20, s21, s22, s23;
electrical outp, outn, delay_ip, delay_in, delay_qp, delay_qn;

// unit current and each unit's own factor, for mismatch draws
parameter real unit_current = 20u from (0:inf);
parameter real unit_i0 = 1, unit_i1 = 1, unit_i2 = 1, unit_i3 = 1, unit_i4 = 1;
parameter real unit_i5 = 1, unit_i6 = 1, unit_i7 = 1, unit_i8 = 1;
parameter real unit_i9 = 1, unit_i10 = 1, unit_i11 = 1;
parameter real unit_i12 = 1;
parameter real unit_q0 = 1, unit_q1 = 1, unit_q2 = 1, unit_q3 = 1, unit_q4 = 1;
parameter real unit_q5 = 1, unit_q6 = 1, unit_q7 = 1, unit_q8 = 1;
parameter real unit_q9 = 1, unit_q10 = 1, unit_q11 = 1;
parameter real unit_q12 = 1;

// quad gain and lag against the tail's unit count, fitted at 5, 9, 12 and 13 units,
// the lag and gain change of each unit that the loads carry beyond the tail's own,
// and the negative tails' own lag
parameter real gain_5 = 1, gain_9 = 1, gain_12 = 1, gain_13 = 1;
parameter real lag_5 = 20p from (0:inf), lag_9 = 20p from (0:inf);
parameter real lag_12 = 20p from (0:inf), lag_13 = 20p from (0:inf);
parameter real load_lag = 0;
parameter real load_gain = 0;
parameter real skew = 0;
parameter real tail_n_lag = 0;
parameter real switch_width = 0.05 from (0:inf);

// lo feedthrough of a quad, conductance and capacitance from lop - lon to outp - outn
parameter real feed_g = 0;
parameter real feed_c = 0;

// loads, shaping capacitors and followers
parameter real load = 850 from (0:inf);
parameter real shaping = 400f from (0:inf);
parameter real follow_0 = -0.6, follow_1 = 0.8, follow_2 = 0;
parameter real follow_r = 100 from (0:inf);
parameter real follow_level = 1.65;
parameter real follow_r_level = 0;

// steering lines switch at half the supply
parameter real steer_width = 0.05 from (0:inf);

real vhalf, on_p[0:7], on_n[0:7];
real group_i[0:3], group_q[0:3];
real tail_ip, tail_in, tail_qp, tail_qn;
real count_ip, count_in, count_qp, count_qn;
real lo_i, lo_q, carried, lag_ip, lag_in, lag_qp, lag_qn, split_ip, split_in, split_qp, split_qn;
real to_outp, to_outn, common, follower_r;

analog function real steered;
  input v, half, width;
  real v, half, width;
  steered = 0.5 * (1 + tanh((v - half) / width));
endfunction

// piecewise linear through the four fitted counts; an empty tail is never evaluated
analog function real by_count;
  input count, at_5, at_9, at_12, at_13;
  real count, at_5, at_9, at_12, at_13;
  begin
    if (count <= 5)
      by_count = at_5;
    else if (count <= 9)
      by_count = at_5 + (at_9 - at_5) * (count - 5) / 4;
    else if (count <= 12)
      by_count = at_9 + (at_12 - at_9) * (count - 9) / 3;
    else if (count <= 13)
      by_count = at_12 + (at_13 - at_12) * (count - 12);
    else
      by_count = at_13;
  end
endfunction

analog begin
  vhalf = 0.5 * V(vdd, vss);

  // steering, groups of 5, 4, 3 and 1 units
  on_p[0] = steered(V(s0, vss), vhalf, steer_width);
  on_n[0] = steered(V(s1, vss), vhalf, steer_width);
  on_p[1] = steered(V(s3, vss), vhalf, steer_width);
  on_n[1] = steered(V(s4, vss), vhalf, steer_width);
  on_p[2] = steered(V(s6, vss), vhalf, steer_width);
  on_n[2] = steered(V(s7, vss), vhalf, steer_width);
  on_p[3] = steered(V(s9, vss), vhalf, steer_width);
  on_n[3] = steered(V(s10, vss), vhalf, steer_width);
  on_p[4] = steered(V(s12, vss), vhalf, steer_width);
  on_n[4] = steered(V(s13, vss), vhalf, steer_width);
  on_p[5] = steered(V(s15, vss), vhalf, steer_width);
  on_n[5] = steered(V(s16, vss), vhalf, steer_width);
  on_p[6] = steered(V(s18, vss), vhalf, steer_width);
  on_n[6] = steered(V(s19, vss), vhalf, steer_width);
  on_p[7] = steered(V(s21, vss), vhalf, steer_width);
  on_n[7] = steered(V(s22, vss), vhalf, steer_width);

  // group currents, the sum of their units
  group_i[0] = unit_current * (unit_i0 + unit_i1 + unit_i2 + unit_i3 + unit_i4);
  group_i[1] = unit_current * (unit_i5 + unit_i6 + unit_i7 + unit_i8);
  group_i[2] = unit_current * (unit_i9 + unit_i10 + unit_i11);
  group_i[3] = unit_current * unit_i12;
  group_q[0] = unit_current * (unit_q0 + unit_q1 + unit_q2 + unit_q3 + unit_q4);
  group_q[1] = unit_current * (unit_q5 + unit_q6 + unit_q7 + unit_q8);
  group_q[2] = unit_current * (unit_q9 + unit_q10 + unit_q11);
  group_q[3] = unit_current * unit_q12;

  // tails
  tail_ip = group_i[0] * on_p[0] + group_i[1] * on_p[1] + group_i[2] * on_p[2] + group_i[3] * on_p[3];
  tail_in = group_i[0] * on_n[0] + group_i[1] * on_n[1] + group_i[2] * on_n[2] + group_i[3] * on_n[3];
  tail_qp = group_q[0] * on_p[4] + group_q[1] * on_p[5] + group_q[2] * on_p[6] + group_q[3] * on_p[7];
  tail_qn = group_q[0] * on_n[4] + group_q[1] * on_n[5] + group_q[2] * on_n[6] + group_q[3] * on_n[7];
  count_ip = 5 * on_p[0] + 4 * on_p[1] + 3 * on_p[2] + on_p[3];
  count_in = 5 * on_n[0] + 4 * on_n[1] + 3 * on_n[2] + on_n[3];
  count_qp = 5 * on_p[4] + 4 * on_p[5] + 3 * on_p[6] + on_p[7];
  count_qn = 5 * on_n[4] + 4 * on_n[5] + 3 * on_n[6] + on_n[7];

  // each tail's lag, from its own unit count and from the units that the loads carry
  carried = count_ip + count_in + count_qp + count_qn;
  lag_ip = by_count(count_ip, lag_5, lag_9, lag_12, lag_13) + load_lag * carried;
  lag_in = by_count(count_in, lag_5, lag_9, lag_12, lag_13) + load_lag * carried + tail_n_lag;
  lag_qp = by_count(count_qp, lag_5, lag_9, lag_12, lag_13) + load_lag * carried + skew;
  lag_qn = by_count(count_qn, lag_5, lag_9, lag_12, lag_13) + load_lag * carried + skew + tail_n_lag;

  // lo delayed by a first-order all-pass of delay lag
  // the lag sits in the conductance, so the capacitance stays fixed at 1 pf
  lo_i = V(lo_ip, lo_in);
  lo_q = V(lo_qp, lo_qn);
  I(delay_ip) <+ 2p * (V(delay_ip) - lo_i) / lag_ip;
  I(delay_ip) <+ 1p * ddt(V(delay_ip));
  I(delay_in) <+ 2p * (V(delay_in) - lo_i) / lag_in;
  I(delay_in) <+ 1p * ddt(V(delay_in));
  I(delay_qp) <+ 2p * (V(delay_qp) - lo_q) / lag_qp;
  I(delay_qp) <+ 1p * ddt(V(delay_qp));
  I(delay_qn) <+ 2p * (V(delay_qn) - lo_q) / lag_qn;
  I(delay_qn) <+ 1p * ddt(V(delay_qn));

  // commutation, lop high sends the positive tail to outn
  split_ip = steered(2 * V(delay_ip) - lo_i, 0, switch_width);
  split_in = steered(2 * V(delay_in) - lo_i, 0, switch_width);
  split_qp = steered(2 * V(delay_qp) - lo_q, 0, switch_width);
  split_qn = steered(2 * V(delay_qn) - lo_q, 0, switch_width);
  tail_ip = tail_ip * by_count(count_ip, gain_5, gain_9, gain_12, gain_13) * (1 + load_gain * (carried - count_ip));
  tail_in = tail_in * by_count(count_in, gain_5, gain_9, gain_12, gain_13) * (1 + load_gain * (carried - count_in));
  tail_qp = tail_qp * by_count(count_qp, gain_5, gain_9, gain_12, gain_13) * (1 + load_gain * (carried - count_qp));
  tail_qn = tail_qn * by_count(count_qn, gain_5, gain_9, gain_12, gain_13) * (1 + load_gain * (carried - count_qn));
  to_outn = tail_ip * split_ip + tail_in * (1 - split_in) + tail_qp * split_qp + tail_qn * (1 - split_qn);
  to_outp = tail_ip * (1 - split_ip) + tail_in * split_in + tail_qp * (1 - split_qp) + tail_qn * split_qn;
  I(outp, vss) <+ to_outp;
  I(outn, vss) <+ to_outn;

  // feedthrough of both quads
  I(outp, outn) <+ feed_g * (lo_i + lo_q) + feed_c * ddt(lo_i + lo_q);

  // loads and shaping capacitors
  I(vdd, outp) <+ V(vdd, outp) / load;
  I(vdd, outn) <+ V(vdd, outn) / load;
  I(outp, vss) <+ shaping * ddt(V(outp, vss));
  I(outn, vss) <+ shaping * ddt(V(outn, vss));

  // followers, open-circuit level behind an output resistance that follows the common mode
  common = 0.5 * (V(outp, vss) + V(outn, vss));
  follower_r = max(follow_r + follow_r_level * (common - follow_level), 1);
  I(op, vss) <+ (V(op, vss) - (follow_0 + follow_1 * V(outp, vss) + follow_2 * V(outp, vss) * V(outp, vss))) / follower_r;
  I(on, vss) <+ (V(on, vss) - (follow_0 + follow_1 * V(outn, vss) + follow_2 * V(outn, vss) * V(outn, vss))) / follower_r;
end
endmodule

donvec quad: both quads with the i quad on 0, 5, 9, 12 and 13 real units and on 13 negative ones, the q quad on 9 and both on 9, lag of the output fundamental against the lo source
.include ../circuit/donvec_bias.sp
.include ../circuit/donvec_core.sp

.param f_lo=250e6
.param ramp=125p
.csparam lo_hz={f_lo}

* one slice: the bias and the drawn core with static steering, set0..set23 as the logic's lines
.subckt quad_slice lo_ip_src lo_in_src lo_qp_src lo_qn_src op on vdd
+ set0 set1 set2 set3 set4 set5 set6 set7 set8 set9 set10 set11
+ set12 set13 set14 set15 set16 set17 set18 set19 set20 set21 set22 set23

iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p

rloip lo_ip_src lo_ip 100
rloin lo_in_src lo_in 100
rloqp lo_qp_src lo_qp 100
rloqn lo_qn_src lo_qn 100

xbias iref vbn vbc vbf vdd 0 donvec_bias
xcore vbn vbc vbf lo_ip lo_in lo_qp lo_qn 0 ip in qp qn outp outn op on vdd vdd 0
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11
+ steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23
+ donvec_core

rsteer0 steer0 set0 100
rsteer1 steer1 set1 100
rsteer2 steer2 set2 100
rsteer3 steer3 set3 100
rsteer4 steer4 set4 100
rsteer5 steer5 set5 100
rsteer6 steer6 set6 100
rsteer7 steer7 set7 100
rsteer8 steer8 set8 100
rsteer9 steer9 set9 100
rsteer10 steer10 set10 100
rsteer11 steer11 set11 100
rsteer12 steer12 set12 100
rsteer13 steer13 set13 100
rsteer14 steer14 set14 100
rsteer15 steer15 set15 100
rsteer16 steer16 set16 100
rsteer17 steer17 set17 100
rsteer18 steer18 set18 100
rsteer19 steer19 set19 100
rsteer20 steer20 set20 100
rsteer21 steer21 set21 100
rsteer22 steer22 set22 100
rsteer23 steer23 set23 100

* next stage
rop op 0 2k
cop op 0 1p
ron on 0 2k
con on 0 1p
.ends quad_slice

vvdd vdd 0 {vdd}

* quadrature lo as in the sweep, high at vdd, 0.5 v swing, q leading i by 90 deg
vloip lo_ip_src 0 pulse({vdd-0.5} {vdd} {0.75/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})
vloin lo_in_src 0 pulse({vdd} {vdd-0.5} {0.75/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})
vloqp lo_qp_src 0 pulse({vdd-0.5} {vdd} {0.5/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})
vloqn lo_qn_src 0 pulse({vdd} {vdd-0.5} {0.5/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})

* i units on ip with the q array dumped, 13 on in, no unit for the feedthrough, q units on qp, and both as code 2
xs0 lo_ip_src lo_in_src lo_qp_src lo_qn_src op0 on0 vdd
+ 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd quad_slice
xs5 lo_ip_src lo_in_src lo_qp_src lo_qn_src op5 on5 vdd
+ vdd 0 0 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd quad_slice
xs9 lo_ip_src lo_in_src lo_qp_src lo_qn_src op9 on9 vdd
+ vdd 0 0 vdd 0 0 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd quad_slice
xs12 lo_ip_src lo_in_src lo_qp_src lo_qn_src op12 on12 vdd
+ vdd 0 0 vdd 0 0 vdd 0 0 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd quad_slice
xs13 lo_ip_src lo_in_src lo_qp_src lo_qn_src op13 on13 vdd
+ vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd quad_slice
xn13 lo_ip_src lo_in_src lo_qp_src lo_qn_src opn13 onn13 vdd
+ 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd 0 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd quad_slice
xq9 lo_ip_src lo_in_src lo_qp_src lo_qn_src opq9 onq9 vdd
+ 0 0 vdd 0 0 vdd 0 0 vdd 0 0 vdd vdd 0 0 vdd 0 0 0 0 vdd 0 0 vdd quad_slice
xiq9 lo_ip_src lo_in_src lo_qp_src lo_qn_src opiq9 oniq9 vdd
+ vdd 0 0 vdd 0 0 0 0 vdd 0 0 vdd vdd 0 0 vdd 0 0 0 0 vdd 0 0 vdd quad_slice

.control
save v(lo_ip_src) v(lo_in_src) v(lo_qp_src) v(lo_qn_src) v(op0) v(on0) v(op5) v(on5) v(op9) v(on9) v(op12) v(on12) v(op13) v(on13)
+ v(opn13) v(onn13) v(xn13.outp) v(xn13.outn) v(xn13.in)
+ v(opq9) v(onq9) v(opiq9) v(oniq9) v(xs0.outp) v(xs0.outn) v(xs5.outp) v(xs5.outn) v(xs9.outp) v(xs9.outn) v(xs12.outp) v(xs12.outn)
+ v(xs13.outp) v(xs13.outn) v(xq9.outp) v(xq9.outn) v(xiq9.outp) v(xiq9.outn) v(xs5.ip) v(xs9.ip) v(xs12.ip) v(xs13.ip) v(xq9.qp)
* every slice settles within 3 ns of its first lo edge, and the figures read the last lo cycle
tran 10p 10n 0 20p
set wr_singlescale
set wr_vecnames
wrdata quad.dat v(lo_ip_src) v(lo_in_src) v(lo_qp_src) v(lo_qn_src) v(op0) v(on0) v(op5) v(on5) v(op9) v(on9) v(op12) v(on12) v(op13) v(on13)
+ v(opn13) v(onn13) v(xn13.outp) v(xn13.outn) v(xn13.in)
+ v(opq9) v(onq9) v(opiq9) v(oniq9) v(xs0.outp) v(xs0.outn) v(xs5.outp) v(xs5.outn) v(xs9.outp) v(xs9.outn) v(xs12.outp) v(xs12.outn)
+ v(xs13.outp) v(xs13.outn) v(xq9.outp) v(xq9.outn) v(xiq9.outp) v(xiq9.outn) v(xs5.ip) v(xs9.ip) v(xs12.ip) v(xs13.ip) v(xq9.qp)
print lo_hz
.endc
.end

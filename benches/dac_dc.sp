donvec dac_dc: unit arrays alone, lo static, each array in its nine steering states at both lo polarities
.include ../circuit/donvec_bias.sp
.include ../circuit/donvec_quad.sp
.include ../circuit/donvec_output.sp

.param ramp=125p
.param state=40n

* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p

* lo held static, p side high for the first half of each state and n side high for the second
vloip lo_ip_src 0 pulse({vdd} {vdd-0.5} {state/2-ramp/2} {ramp} {ramp} {state/2-ramp} {state})
vloin lo_in_src 0 pulse({vdd-0.5} {vdd} {state/2-ramp/2} {ramp} {ramp} {state/2-ramp} {state})
vloqp lo_qp_src 0 pulse({vdd} {vdd-0.5} {state/2-ramp/2} {ramp} {ramp} {state/2-ramp} {state})
vloqn lo_qn_src 0 pulse({vdd-0.5} {vdd} {state/2-ramp/2} {ramp} {ramp} {state/2-ramp} {state})
rloip lo_ip_src lo_ip 100
rloin lo_in_src lo_in 100
rloqp lo_qp_src lo_qp 100
rloqn lo_qn_src lo_qn 100

* steering, three lines a group (to ip, to in, to dump), 40 ns a state
* the i array walks from +13 to -13 units and then the q array from -13 to +13, with the other
* array at the dump. donvec/post.py reads the states at the same times (DAC_STATE), so change
* both together. a moving group's new line rises 250 ps before its old line falls, so that no
* unit is ever left without a path.

* i group of 5
vsteer0 steer0_src 0 pwl(0 {vdd} 160.25n {vdd} 160.375n 0)
vsteer1 steer1_src 0 pwl(0 0 200n 0 200.125n {vdd} 360.25n {vdd} 360.375n 0)
vsteer2 steer2_src 0 pwl(0 0 160n 0 160.125n {vdd} 200.25n {vdd} 200.375n 0 360n 0 360.125n {vdd})
rsteer0 steer0_src steer0 100
rsteer1 steer1_src steer1 100
rsteer2 steer2_src steer2 100

* i group of 4
vsteer3 steer3_src 0 pwl(0 {vdd} 120.25n {vdd} 120.375n 0)
vsteer4 steer4_src 0 pwl(0 0 240n 0 240.125n {vdd} 360.25n {vdd} 360.375n 0)
vsteer5 steer5_src 0 pwl(0 0 120n 0 120.125n {vdd} 240.25n {vdd} 240.375n 0 360n 0 360.125n {vdd})
rsteer3 steer3_src steer3 100
rsteer4 steer4_src steer4 100
rsteer5 steer5_src steer5 100

* i group of 3
vsteer6 steer6_src 0 pwl(0 {vdd} 80.25n {vdd} 80.375n 0)
vsteer7 steer7_src 0 pwl(0 0 280n 0 280.125n {vdd} 360.25n {vdd} 360.375n 0)
vsteer8 steer8_src 0 pwl(0 0 80n 0 80.125n {vdd} 280.25n {vdd} 280.375n 0 360n 0 360.125n {vdd})
rsteer6 steer6_src steer6 100
rsteer7 steer7_src steer7 100
rsteer8 steer8_src steer8 100

* i group of 1
vsteer9 steer9_src 0 pwl(0 {vdd} 40.25n {vdd} 40.375n 0)
vsteer10 steer10_src 0 pwl(0 0 320n 0 320.125n {vdd} 360.25n {vdd} 360.375n 0)
vsteer11 steer11_src 0 pwl(0 0 40n 0 40.125n {vdd} 320.25n {vdd} 320.375n 0 360n 0 360.125n {vdd})
rsteer9 steer9_src steer9 100
rsteer10 steer10_src steer10 100
rsteer11 steer11_src steer11 100

* q group of 5
vsteer12 steer12_src 0 pwl(0 0 560n 0 560.125n {vdd})
vsteer13 steer13_src 0 pwl(0 0 360n 0 360.125n {vdd} 520.25n {vdd} 520.375n 0)
vsteer14 steer14_src 0 pwl(0 {vdd} 360.25n {vdd} 360.375n 0 520n 0 520.125n {vdd} 560.25n {vdd} 560.375n 0)
rsteer12 steer12_src steer12 100
rsteer13 steer13_src steer13 100
rsteer14 steer14_src steer14 100

* q group of 4
vsteer15 steer15_src 0 pwl(0 0 600n 0 600.125n {vdd})
vsteer16 steer16_src 0 pwl(0 0 360n 0 360.125n {vdd} 480.25n {vdd} 480.375n 0)
vsteer17 steer17_src 0 pwl(0 {vdd} 360.25n {vdd} 360.375n 0 480n 0 480.125n {vdd} 600.25n {vdd} 600.375n 0)
rsteer15 steer15_src steer15 100
rsteer16 steer16_src steer16 100
rsteer17 steer17_src steer17 100

* q group of 3
vsteer18 steer18_src 0 pwl(0 0 640n 0 640.125n {vdd})
vsteer19 steer19_src 0 pwl(0 0 360n 0 360.125n {vdd} 440.25n {vdd} 440.375n 0)
vsteer20 steer20_src 0 pwl(0 {vdd} 360.25n {vdd} 360.375n 0 440n 0 440.125n {vdd} 640.25n {vdd} 640.375n 0)
rsteer18 steer18_src steer18 100
rsteer19 steer19_src steer19 100
rsteer20 steer20_src steer20 100

* q group of 1
vsteer21 steer21_src 0 pwl(0 0 680n 0 680.125n {vdd})
vsteer22 steer22_src 0 pwl(0 0 360n 0 360.125n {vdd} 400.25n {vdd} 400.375n 0)
vsteer23 steer23_src 0 pwl(0 {vdd} 360.25n {vdd} 360.375n 0 400n 0 400.125n {vdd} 680.25n {vdd} 680.375n 0)
rsteer21 steer21_src steer21 100
rsteer22 steer22_src steer22 100
rsteer23 steer23_src steer23 100

* arrays under test, with the quads, loads, followers and bias as their load
xbias iref vbn vbc vbf vdd 0 donvec_bias
xdac vbn vbc ip in qp qn vdd 0
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11
+ steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23
+ donvec_dac
xquadi ip in lo_ip lo_in 0 outp outn 0 donvec_quad
xquadq qp qn lo_qp lo_qn 0 outp outn 0 donvec_quad
xout outp outn vbf op on vdd 0 donvec_output

* next stage
rop op 0 2k
cop op 0 1p
ron on 0 2k
con on 0 1p

.control
save v(op) v(on)
tran 100p 720n 0 1n
set wr_singlescale
set wr_vecnames
wrdata dac_dc.dat v(op) v(on)
.endc
.end

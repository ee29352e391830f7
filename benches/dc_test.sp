donvec dc_test: test mode, lo static, each array alone in its nine steering states at both lo polarities
.include ../circuit/donvec_top.sp

* edges of 1 ns on the lo, clock and inputs, because the readings are settled levels and a
* sharp edge costs a burst of short steps. At ss, 1.62 V, -40 C this moves the figure of two
* mismatch seeds by under 0.004 deg against 125 ps edges
.param ramp=1n

* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p

* symbol clock, rising at 30 ns + 40 ns k
vclk clk_src 0 pulse(0 {vdd} {30n-ramp/2} {ramp} {ramp} {20n-ramp} 40n)
rclk clk_src clk 100

* lo held static, p side high for the first half of each symbol and n side high for the second
vloip lo_ip_src 0 pulse({vdd-0.5} {vdd} {30n-ramp/2} {ramp} {ramp} {20n-ramp} 40n)
vloin lo_in_src 0 pulse({vdd} {vdd-0.5} {30n-ramp/2} {ramp} {ramp} {20n-ramp} 40n)
vloqp lo_qp_src 0 pulse({vdd-0.5} {vdd} {30n-ramp/2} {ramp} {ramp} {20n-ramp} 40n)
vloqn lo_qn_src 0 pulse({vdd} {vdd-0.5} {30n-ramp/2} {ramp} {ramp} {20n-ramp} 40n)
rloip lo_ip_src lo_ip 100
rloin lo_in_src lo_in 100
rloqp lo_qp_src lo_qp 100
rloqn lo_qn_src lo_qn 100

* reset released at 15 ns, test mode throughout
vrst rst_src 0 pwl(0 0 15n 0 15.125n {vdd})
rrst rst_src rst_n 100
vten test_en_src 0 {vdd}
rten test_en_src test_en 100

* i array alone for symbols 0 to 8, then q array alone for symbols 12 to 15 and 0 to 4
* each captured at 70 ns + 40 ns k and set on the falling edge before it, with the same edge as
* the lo, so that one burst of short steps serves both
vtq test_q_src 0 pwl(0 0 409.5n 0 410.5n {vdd}
+ )
vsym0 sym0_src 0 pwl(0 0 89.5n 0 90.5n {vdd} 129.5n {vdd} 130.5n 0 169.5n 0 170.5n {vdd} 209.5n {vdd} 210.5n 0
+ 249.5n 0 250.5n {vdd} 289.5n {vdd} 290.5n 0 329.5n 0 330.5n {vdd} 369.5n {vdd} 370.5n 0
+ 449.5n 0 450.5n {vdd} 489.5n {vdd} 490.5n 0 529.5n 0 530.5n {vdd} 569.5n {vdd} 570.5n 0
+ 609.5n 0 610.5n {vdd} 649.5n {vdd} 650.5n 0 689.5n 0 690.5n {vdd} 729.5n {vdd} 730.5n 0
+ )
vsym1 sym1_src 0 pwl(0 0 129.5n 0 130.5n {vdd} 209.5n {vdd} 210.5n 0 289.5n 0 290.5n {vdd} 369.5n {vdd} 370.5n 0
+ 489.5n 0 490.5n {vdd} 569.5n {vdd} 570.5n 0 649.5n 0 650.5n {vdd} 729.5n {vdd} 730.5n 0
+ )
vsym2 sym2_src 0 pwl(0 0 209.5n 0 210.5n {vdd} 369.5n {vdd} 370.5n 0 409.5n 0 410.5n {vdd} 569.5n {vdd} 570.5n 0
+ 729.5n 0 730.5n {vdd}
+ )
vsym3 sym3_src 0 pwl(0 0 369.5n 0 370.5n {vdd} 569.5n {vdd} 570.5n 0
+ )
rtq test_q_src test_q 100
rsym0 sym0_src sym0 100
rsym1 sym1_src sym1 100
rsym2 sym2_src sym2 100
rsym3 sym3_src sym3 100

* 16-PSK, squelch off
vmode0 mode0_src 0 0
rmode0 mode0_src mode0 100
vmode1 mode1_src 0 0
rmode1 mode1_src mode1 100
vsquelch squelch_src 0 0
rsquelch squelch_src squelch 100

xdut iref lo_ip lo_in lo_qp lo_qn clk rst_n sym0 sym1 sym2 sym3 mode0 mode1 squelch test_en test_q op on vdd 0 donvec_top

* next stage
rop op 0 2k
cop op 0 1p
ron on 0 2k
con on 0 1p

* the readings are settled levels, so the truncation error may be looser than in the sweep. At
* ss, 1.62 V, -40 C trtol=20 takes 18 % of the points away and moves the figure of two mismatch
* seeds by -0.005 and +0.001 deg
.option trtol=20

* nothing moves between the edges but the settling of the bias lines, so the step may grow to 5 ns
.control
save v(op) v(on)
tran 100p 800n 0 5n
set wr_singlescale
set wr_vecnames
wrdata dc_test.dat v(op) v(on)
let accepted_points = length(time)
print accepted_points
rusage trantime
.endc
.end

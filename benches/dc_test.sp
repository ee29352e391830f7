donvec dc_test: test mode, lo static, each array alone in its nine steering states at both lo polarities
.include ../circuit/donvec_top.sp

.param ramp=125p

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
* each captured at 70 ns + 40 ns k and set on the falling edge before it, with the lo, so that
* one burst of short steps serves both
vtq test_q_src 0 pwl(0 0 410n 0 410.125n {vdd}
+ )
vsym0 sym0_src 0 pwl(0 0 90n 0 90.125n {vdd} 130n {vdd} 130.125n 0 170n 0 170.125n {vdd} 210n {vdd} 210.125n 0
+ 250n 0 250.125n {vdd} 290n {vdd} 290.125n 0 330n 0 330.125n {vdd} 370n {vdd} 370.125n 0
+ 450n 0 450.125n {vdd} 490n {vdd} 490.125n 0 530n 0 530.125n {vdd} 570n {vdd} 570.125n 0
+ 610n 0 610.125n {vdd} 650n {vdd} 650.125n 0 690n 0 690.125n {vdd} 730n {vdd} 730.125n 0
+ )
vsym1 sym1_src 0 pwl(0 0 130n 0 130.125n {vdd} 210n {vdd} 210.125n 0 290n 0 290.125n {vdd} 370n {vdd} 370.125n 0
+ 490n 0 490.125n {vdd} 570n {vdd} 570.125n 0 650n 0 650.125n {vdd} 730n {vdd} 730.125n 0
+ )
vsym2 sym2_src 0 pwl(0 0 210n 0 210.125n {vdd} 370n {vdd} 370.125n 0 410n 0 410.125n {vdd} 570n {vdd} 570.125n 0
+ 730n 0 730.125n {vdd}
+ )
vsym3 sym3_src 0 pwl(0 0 370n 0 370.125n {vdd} 570n {vdd} 570.125n 0
+ )
rtq test_q_src test_q 100
rsym0 sym0_src sym0 100
rsym1 sym1_src sym1 100
rsym2 sym2_src sym2 100
rsym3 sym3_src sym3 100

xdut iref lo_ip lo_in lo_qp lo_qn clk rst_n sym0 sym1 sym2 sym3 test_en test_q op on vdd 0 donvec_top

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

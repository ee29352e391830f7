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
* each set 5 ns after the falling edge and captured at 70 ns + 40 ns k
vtq test_q_src 0 pwl(0 0 415n 0 415.125n {vdd}
+ )
vsym0 sym0_src 0 pwl(0 0 95n 0 95.125n {vdd} 135n {vdd} 135.125n 0 175n 0 175.125n {vdd} 215n {vdd} 215.125n 0
+ 255n 0 255.125n {vdd} 295n {vdd} 295.125n 0 335n 0 335.125n {vdd} 375n {vdd} 375.125n 0
+ 455n 0 455.125n {vdd} 495n {vdd} 495.125n 0 535n 0 535.125n {vdd} 575n {vdd} 575.125n 0
+ 615n 0 615.125n {vdd} 655n {vdd} 655.125n 0 695n 0 695.125n {vdd} 735n {vdd} 735.125n 0
+ )
vsym1 sym1_src 0 pwl(0 0 135n 0 135.125n {vdd} 215n {vdd} 215.125n 0 295n 0 295.125n {vdd} 375n {vdd} 375.125n 0
+ 495n 0 495.125n {vdd} 575n {vdd} 575.125n 0 655n 0 655.125n {vdd} 735n {vdd} 735.125n 0
+ )
vsym2 sym2_src 0 pwl(0 0 215n 0 215.125n {vdd} 375n {vdd} 375.125n 0 415n 0 415.125n {vdd} 575n {vdd} 575.125n 0
+ 735n 0 735.125n {vdd}
+ )
vsym3 sym3_src 0 pwl(0 0 375n 0 375.125n {vdd} 575n {vdd} 575.125n 0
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

.control
save v(op) v(on)
tran 100p 800n 0 1n
set wr_singlescale
set wr_vecnames
wrdata dc_test.dat v(op) v(on)
.endc
.end

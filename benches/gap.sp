donvec gap: the routed logic into the drawn steering lines of the arrays, every group's path through its transitions
.param ramp=125p
.csparam supply_v={vdd}

* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p

* tails held near their level in the sweep
vip ip 0 0.7
vin in 0 0.7
vqp qp 0 0.7
vqn qn 0 0.7

* symbol clock, rising at 4 ns + 8 ns k, the edges from 12 ns on judged
vclk clk_src 0 pulse(0 {vdd} {4n-ramp/2} {ramp} {ramp} {4n-ramp} 8n)
rclk clk_src clk 100

* reset released at 10 ns and taken again at 154 ns
vrst rst_src 0 pwl(0 0 10n 0 10.125n {vdd} 154n {vdd} 154.125n 0)
rrst rst_src rst_n 100
vten test_en_src 0 0
rten test_en_src test_en 100
vtq test_q_src 0 0
rtq test_q_src test_q 100

* symbols 0 from reset, 9, then the sweep's order 0 7 14 5 12 3 10 1 8 15 6 13 4 11 2 9
* each set 2 ns after a rising edge, so that the decoder has the 6 ns before the next one. set 2 ns
* before the edge, the routed logic with the mode decoder captured groups with no line high at sf
vsym0 sym0_src 0 pwl(0 0 14n 0 14.125n {vdd} 22n {vdd} 22.125n 0 30n 0 30.125n {vdd} 38n {vdd} 38.125n 0
+ 46n 0 46.125n {vdd} 54n {vdd} 54.125n 0 62n 0 62.125n {vdd} 70n {vdd} 70.125n 0 78n 0 78.125n {vdd}
+ 86n {vdd} 86.125n 0 94n 0 94.125n {vdd} 102n {vdd} 102.125n 0 110n 0 110.125n {vdd} 118n {vdd} 118.125n 0
+ 126n 0 126.125n {vdd} 134n {vdd} 134.125n 0 142n 0 142.125n {vdd})
vsym1 sym1_src 0 pwl(0 0 30n 0 30.125n {vdd} 46n {vdd} 46.125n 0 62n 0 62.125n {vdd} 78n {vdd} 78.125n 0
+ 94n 0 94.125n {vdd} 110n {vdd} 110.125n 0 126n 0 126.125n {vdd} 142n {vdd} 142.125n 0)
vsym2 sym2_src 0 pwl(0 0 30n 0 30.125n {vdd} 62n {vdd} 62.125n 0 94n 0 94.125n {vdd} 126n {vdd} 126.125n 0)
vsym3 sym3_src 0 pwl(0 0 14n 0 14.125n {vdd} 22n {vdd} 22.125n 0 38n 0 38.125n {vdd} 46n {vdd} 46.125n 0
+ 54n 0 54.125n {vdd} 62n {vdd} 62.125n 0 70n 0 70.125n {vdd} 78n {vdd} 78.125n 0 86n 0 86.125n {vdd}
+ 102n {vdd} 102.125n 0 110n 0 110.125n {vdd} 118n {vdd} 118.125n 0 126n 0 126.125n {vdd} 134n {vdd} 134.125n 0
+ 142n 0 142.125n {vdd})
rsym0 sym0_src sym0 100
rsym1 sym1_src sym1 100
rsym2 sym2_src sym2 100
rsym3 sym3_src sym3 100

xbias iref vbn vbc vbf vdd 0 donvec_bias
* 16-PSK, squelch off
vmode0 mode0_src 0 0
rmode0 mode0_src mode0 100
vmode1 mode1_src 0 0
rmode1 mode1_src mode1 100
vsquelch squelch_src 0 0
rsquelch squelch_src squelch 100

xlogic clk rst_n sym0 sym1 sym2 sym3 mode0 mode1 squelch test_en test_q
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11
+ steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23 tie
+ vdd 0 donvec_logic
* the drawn core as the steering lines' load, lo lines static
xcore vbn vbc vbf vdd vdd vdd vdd tie ip in qp qn outp outn op on vdd vdd 0
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11
+ steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23
+ donvec_core

.control
save v(clk) v(rst_n) v(steer0) v(steer1) v(steer2) v(steer3) v(steer4) v(steer5) v(steer6) v(steer7) v(steer8) v(steer9) v(steer10) v(steer11) v(steer12) v(steer13) v(steer14) v(steer15) v(steer16) v(steer17) v(steer18) v(steer19) v(steer20) v(steer21) v(steer22) v(steer23)
tran 5p 158n 0 20p
set wr_singlescale
set wr_vecnames
wrdata gap.dat v(clk) v(rst_n) v(steer0) v(steer1) v(steer2) v(steer3) v(steer4) v(steer5) v(steer6) v(steer7) v(steer8) v(steer9) v(steer10) v(steer11) v(steer12) v(steer13) v(steer14) v(steer15) v(steer16) v(steer17) v(steer18) v(steer19) v(steer20) v(steer21) v(steer22) v(steer23)
let accepted_points = length(time)
print supply_v
print accepted_points
rusage accept rejected trantime
.endc
.end

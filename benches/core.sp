donvec core: the sixteen codes on the core alone in the order 7n mod 16, 14 ns each, steering and tie driven from the bench
.include ../circuit/donvec_bias.sp
.include ../circuit/donvec_core.sp

.param f_lo=250e6
.param ramp=125p
.csparam lo_hz={f_lo}
.csparam first_edge_s=4n
.csparam symbol_s=14n

* each code is read over the last lo cycle of its symbol, 9 to 13 ns after its steering edge.
* the largest phase error at typical read 0.259 deg, against 0.246 and 0.251 deg with 20 and 30 ns
* symbols and 0.216 deg with 10 ns, where the bias kick of the edge has not yet decayed.

* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p

* quadrature lo, cml levels, q leading i by 90 deg
vloip lo_ip_src 0 pulse({vdd-0.5} {vdd} {0.75/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})
vloin lo_in_src 0 pulse({vdd} {vdd-0.5} {0.75/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})
vloqp lo_qp_src 0 pulse({vdd-0.5} {vdd} {0.5/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})
vloqn lo_qn_src 0 pulse({vdd} {vdd-0.5} {0.5/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})
rloip lo_ip_src lo_ip 100
rloin lo_in_src lo_in 100
rloqp lo_qp_src lo_qp 100
rloqn lo_qn_src lo_qn 100

* steering lines (to ip, to in, to dump for each group of 5, 4, 3 and 1 units, i array then q array)
* code 9 from the operating point, then code 7n mod 16 from 4 ns + 14 ns n, each line moving
* 1 ns after its symbol starts as it does behind the logic's flip-flops
vsteer0 steer0_src 0 pwl(0 0 4.9375n 0 5.0625n {vdd} 18.9375n {vdd} 19.0625n 0 32.9375n 0 33.0625n {vdd} 46.9375n {vdd} 47.0625n 0 74.9375n 0 75.0625n {vdd} 88.9375n {vdd} 89.0625n 0 102.9375n 0 103.0625n {vdd} 116.9375n {vdd} 117.0625n 0 130.9375n 0 131.0625n {vdd} 144.9375n {vdd} 145.0625n 0 158.9375n 0 159.0625n {vdd} 172.9375n {vdd} 173.0625n 0 200.9375n 0 201.0625n {vdd} 214.9375n {vdd} 215.0625n 0)
vsteer1 steer1_src 0 pwl(0 {vdd} 4.9375n {vdd} 5.0625n 0 18.9375n 0 19.0625n {vdd} 32.9375n {vdd} 33.0625n 0 46.9375n 0 47.0625n {vdd} 60.9375n {vdd} 61.0625n 0 88.9375n 0 89.0625n {vdd} 102.9375n {vdd} 103.0625n 0 116.9375n 0 117.0625n {vdd} 130.9375n {vdd} 131.0625n 0 144.9375n 0 145.0625n {vdd} 158.9375n {vdd} 159.0625n 0 186.9375n 0 187.0625n {vdd} 200.9375n {vdd} 201.0625n 0 214.9375n 0 215.0625n {vdd})
vsteer2 steer2_src 0 pwl(0 0 60.9375n 0 61.0625n {vdd} 74.9375n {vdd} 75.0625n 0 172.9375n 0 173.0625n {vdd} 186.9375n {vdd} 187.0625n 0)
vsteer3 steer3_src 0 pwl(0 0 4.9375n 0 5.0625n {vdd} 18.9375n {vdd} 19.0625n 0 32.9375n 0 33.0625n {vdd} 46.9375n {vdd} 47.0625n 0 102.9375n 0 103.0625n {vdd} 116.9375n {vdd} 117.0625n 0 130.9375n 0 131.0625n {vdd} 144.9375n {vdd} 145.0625n 0 200.9375n 0 201.0625n {vdd} 214.9375n {vdd} 215.0625n 0)
vsteer4 steer4_src 0 pwl(0 {vdd} 4.9375n {vdd} 5.0625n 0 18.9375n 0 19.0625n {vdd} 32.9375n {vdd} 33.0625n 0 88.9375n 0 89.0625n {vdd} 102.9375n {vdd} 103.0625n 0 116.9375n 0 117.0625n {vdd} 130.9375n {vdd} 131.0625n 0 144.9375n 0 145.0625n {vdd} 158.9375n {vdd} 159.0625n 0 214.9375n 0 215.0625n {vdd})
vsteer5 steer5_src 0 pwl(0 0 46.9375n 0 47.0625n {vdd} 88.9375n {vdd} 89.0625n 0 158.9375n 0 159.0625n {vdd} 200.9375n {vdd} 201.0625n 0)
vsteer6 steer6_src 0 pwl(0 0 4.9375n 0 5.0625n {vdd} 18.9375n {vdd} 19.0625n 0 102.9375n 0 103.0625n {vdd} 116.9375n {vdd} 117.0625n 0 130.9375n 0 131.0625n {vdd} 144.9375n {vdd} 145.0625n 0)
vsteer7 steer7_src 0 pwl(0 {vdd} 4.9375n {vdd} 5.0625n 0 18.9375n 0 19.0625n {vdd} 32.9375n {vdd} 33.0625n 0 116.9375n 0 117.0625n {vdd} 130.9375n {vdd} 131.0625n 0 214.9375n 0 215.0625n {vdd})
vsteer8 steer8_src 0 pwl(0 0 32.9375n 0 33.0625n {vdd} 102.9375n {vdd} 103.0625n 0 144.9375n 0 145.0625n {vdd} 214.9375n {vdd} 215.0625n 0)
vsteer9 steer9_src 0 pwl(0 0 4.9375n 0 5.0625n {vdd} 18.9375n {vdd} 19.0625n 0)
vsteer10 steer10_src 0 pwl(0 0 116.9375n 0 117.0625n {vdd} 130.9375n {vdd} 131.0625n 0)
vsteer11 steer11_src 0 pwl(0 {vdd} 4.9375n {vdd} 5.0625n 0 18.9375n 0 19.0625n {vdd} 116.9375n {vdd} 117.0625n 0 130.9375n 0 131.0625n {vdd})
vsteer12 steer12_src 0 pwl(0 0 18.9375n 0 19.0625n {vdd} 32.9375n {vdd} 33.0625n 0 46.9375n 0 47.0625n {vdd} 60.9375n {vdd} 61.0625n 0 74.9375n 0 75.0625n {vdd} 88.9375n {vdd} 89.0625n 0 102.9375n 0 103.0625n {vdd} 116.9375n {vdd} 117.0625n 0 144.9375n 0 145.0625n {vdd} 158.9375n {vdd} 159.0625n 0 172.9375n 0 173.0625n {vdd} 186.9375n {vdd} 187.0625n 0 200.9375n 0 201.0625n {vdd} 214.9375n {vdd} 215.0625n 0)
vsteer13 steer13_src 0 pwl(0 {vdd} 4.9375n {vdd} 5.0625n 0 32.9375n 0 33.0625n {vdd} 46.9375n {vdd} 47.0625n 0 60.9375n 0 61.0625n {vdd} 74.9375n {vdd} 75.0625n 0 88.9375n 0 89.0625n {vdd} 102.9375n {vdd} 103.0625n 0 130.9375n 0 131.0625n {vdd} 144.9375n {vdd} 145.0625n 0 158.9375n 0 159.0625n {vdd} 172.9375n {vdd} 173.0625n 0 186.9375n 0 187.0625n {vdd} 200.9375n {vdd} 201.0625n 0 214.9375n 0 215.0625n {vdd})
vsteer14 steer14_src 0 pwl(0 0 4.9375n 0 5.0625n {vdd} 18.9375n {vdd} 19.0625n 0 116.9375n 0 117.0625n {vdd} 130.9375n {vdd} 131.0625n 0)
vsteer15 steer15_src 0 pwl(0 0 46.9375n 0 47.0625n {vdd} 60.9375n {vdd} 61.0625n 0 74.9375n 0 75.0625n {vdd} 88.9375n {vdd} 89.0625n 0 144.9375n 0 145.0625n {vdd} 158.9375n {vdd} 159.0625n 0 172.9375n 0 173.0625n {vdd} 186.9375n {vdd} 187.0625n 0 200.9375n 0 201.0625n {vdd} 214.9375n {vdd} 215.0625n 0)
vsteer16 steer16_src 0 pwl(0 0 32.9375n 0 33.0625n {vdd} 46.9375n {vdd} 47.0625n 0 60.9375n 0 61.0625n {vdd} 74.9375n {vdd} 75.0625n 0 88.9375n 0 89.0625n {vdd} 102.9375n {vdd} 103.0625n 0 158.9375n 0 159.0625n {vdd} 172.9375n {vdd} 173.0625n 0 186.9375n 0 187.0625n {vdd} 200.9375n {vdd} 201.0625n 0)
vsteer17 steer17_src 0 pwl(0 {vdd} 32.9375n {vdd} 33.0625n 0 102.9375n 0 103.0625n {vdd} 144.9375n {vdd} 145.0625n 0 214.9375n 0 215.0625n {vdd})
vsteer18 steer18_src 0 pwl(0 0 46.9375n 0 47.0625n {vdd} 60.9375n {vdd} 61.0625n 0 74.9375n 0 75.0625n {vdd} 88.9375n {vdd} 89.0625n 0 172.9375n 0 173.0625n {vdd} 186.9375n {vdd} 187.0625n 0)
vsteer19 steer19_src 0 pwl(0 0 60.9375n 0 61.0625n {vdd} 74.9375n {vdd} 75.0625n 0 158.9375n 0 159.0625n {vdd} 172.9375n {vdd} 173.0625n 0 186.9375n 0 187.0625n {vdd} 200.9375n {vdd} 201.0625n 0)
vsteer20 steer20_src 0 pwl(0 {vdd} 46.9375n {vdd} 47.0625n 0 88.9375n 0 89.0625n {vdd} 158.9375n {vdd} 159.0625n 0 200.9375n 0 201.0625n {vdd})
vsteer21 steer21_src 0 pwl(0 0 172.9375n 0 173.0625n {vdd} 186.9375n {vdd} 187.0625n 0)
vsteer22 steer22_src 0 pwl(0 0 60.9375n 0 61.0625n {vdd} 74.9375n {vdd} 75.0625n 0)
vsteer23 steer23_src 0 pwl(0 {vdd} 60.9375n {vdd} 61.0625n 0 74.9375n 0 75.0625n {vdd} 172.9375n {vdd} 173.0625n 0 186.9375n 0 187.0625n {vdd})
rsteer0 steer0_src steer0 100
rsteer1 steer1_src steer1 100
rsteer2 steer2_src steer2 100
rsteer3 steer3_src steer3 100
rsteer4 steer4_src steer4 100
rsteer5 steer5_src steer5 100
rsteer6 steer6_src steer6 100
rsteer7 steer7_src steer7 100
rsteer8 steer8_src steer8 100
rsteer9 steer9_src steer9 100
rsteer10 steer10_src steer10 100
rsteer11 steer11_src steer11 100
rsteer12 steer12_src steer12 100
rsteer13 steer13_src steer13 100
rsteer14 steer14_src steer14 100
rsteer15 steer15_src steer15 100
rsteer16 steer16_src steer16 100
rsteer17 steer17_src steer17 100
rsteer18 steer18_src steer18 100
rsteer19 steer19_src steer19 100
rsteer20 steer20_src steer20 100
rsteer21 steer21_src steer21 100
rsteer22 steer22_src steer22 100
rsteer23 steer23_src steer23 100

* 16-PSK, squelch off
rtie 0 tie 100

* analog path
xbias iref vbn vbc vbf vdd 0 donvec_bias
xcore vbn vbc vbf lo_ip lo_in lo_qp lo_qn tie ip in qp qn outp outn op on vdd vdd 0
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11
+ steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23
+ donvec_core

* next stage
rop op 0 2k
cop op 0 1p
ron on 0 2k
con on 0 1p

.control
save v(op) v(on)
* step capped at 100 ps as in the sweep
tran 10p 228n 0 100p
set wr_singlescale
set wr_vecnames
wrdata core.dat v(op) v(on)
print lo_hz
print first_edge_s
print symbol_s
let accepted_points = length(time)
print accepted_points
rusage trantime
.endc
.end

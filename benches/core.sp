donvec core: the sixteen codes on the core alone in the order 7n mod 16, 10 ns each, steering and tie driven from the bench
.include ../circuit/donvec_bias.sp
.include ../circuit/donvec_core.sp

.param f_lo=250e6
.param ramp=125p
.csparam lo_hz={f_lo}
.csparam first_edge_s=4n
.csparam symbol_s=10n

* each code is read over the last lo cycle of its symbol, 5 to 9 ns after its steering edge.
* with 20 ns symbols the largest phase error at typical read 0.1023 deg against 0.1020 deg,
* and no code moved by more than 0.011 deg.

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
* code 9 from the operating point, then code 7n mod 16 from 4 ns + 10 ns n, each line moving
* 1 ns after its symbol starts as it does behind the logic's flip-flops
vsteer0 steer0_src 0 pwl(0 0 4.9375n 0 5.0625n {vdd} 14.9375n {vdd} 15.0625n 0 24.9375n 0 25.0625n {vdd} 34.9375n {vdd} 35.0625n 0 54.9375n 0 55.0625n {vdd} 64.9375n {vdd} 65.0625n 0 74.9375n 0 75.0625n {vdd} 84.9375n {vdd} 85.0625n 0 94.9375n 0 95.0625n {vdd} 104.9375n {vdd} 105.0625n 0 114.9375n 0 115.0625n {vdd} 124.9375n {vdd} 125.0625n 0 144.9375n 0 145.0625n {vdd} 154.9375n {vdd} 155.0625n 0)
vsteer1 steer1_src 0 pwl(0 {vdd} 4.9375n {vdd} 5.0625n 0 14.9375n 0 15.0625n {vdd} 24.9375n {vdd} 25.0625n 0 34.9375n 0 35.0625n {vdd} 44.9375n {vdd} 45.0625n 0 64.9375n 0 65.0625n {vdd} 74.9375n {vdd} 75.0625n 0 84.9375n 0 85.0625n {vdd} 94.9375n {vdd} 95.0625n 0 104.9375n 0 105.0625n {vdd} 114.9375n {vdd} 115.0625n 0 134.9375n 0 135.0625n {vdd} 144.9375n {vdd} 145.0625n 0 154.9375n 0 155.0625n {vdd})
vsteer2 steer2_src 0 pwl(0 0 44.9375n 0 45.0625n {vdd} 54.9375n {vdd} 55.0625n 0 124.9375n 0 125.0625n {vdd} 134.9375n {vdd} 135.0625n 0)
vsteer3 steer3_src 0 pwl(0 0 4.9375n 0 5.0625n {vdd} 14.9375n {vdd} 15.0625n 0 24.9375n 0 25.0625n {vdd} 34.9375n {vdd} 35.0625n 0 74.9375n 0 75.0625n {vdd} 84.9375n {vdd} 85.0625n 0 94.9375n 0 95.0625n {vdd} 104.9375n {vdd} 105.0625n 0 144.9375n 0 145.0625n {vdd} 154.9375n {vdd} 155.0625n 0)
vsteer4 steer4_src 0 pwl(0 {vdd} 4.9375n {vdd} 5.0625n 0 14.9375n 0 15.0625n {vdd} 24.9375n {vdd} 25.0625n 0 64.9375n 0 65.0625n {vdd} 74.9375n {vdd} 75.0625n 0 84.9375n 0 85.0625n {vdd} 94.9375n {vdd} 95.0625n 0 104.9375n 0 105.0625n {vdd} 114.9375n {vdd} 115.0625n 0 154.9375n 0 155.0625n {vdd})
vsteer5 steer5_src 0 pwl(0 0 34.9375n 0 35.0625n {vdd} 64.9375n {vdd} 65.0625n 0 114.9375n 0 115.0625n {vdd} 144.9375n {vdd} 145.0625n 0)
vsteer6 steer6_src 0 pwl(0 0 4.9375n 0 5.0625n {vdd} 14.9375n {vdd} 15.0625n 0 74.9375n 0 75.0625n {vdd} 84.9375n {vdd} 85.0625n 0 94.9375n 0 95.0625n {vdd} 104.9375n {vdd} 105.0625n 0)
vsteer7 steer7_src 0 pwl(0 {vdd} 4.9375n {vdd} 5.0625n 0 14.9375n 0 15.0625n {vdd} 24.9375n {vdd} 25.0625n 0 84.9375n 0 85.0625n {vdd} 94.9375n {vdd} 95.0625n 0 154.9375n 0 155.0625n {vdd})
vsteer8 steer8_src 0 pwl(0 0 24.9375n 0 25.0625n {vdd} 74.9375n {vdd} 75.0625n 0 104.9375n 0 105.0625n {vdd} 154.9375n {vdd} 155.0625n 0)
vsteer9 steer9_src 0 pwl(0 0 4.9375n 0 5.0625n {vdd} 14.9375n {vdd} 15.0625n 0)
vsteer10 steer10_src 0 pwl(0 0 84.9375n 0 85.0625n {vdd} 94.9375n {vdd} 95.0625n 0)
vsteer11 steer11_src 0 pwl(0 {vdd} 4.9375n {vdd} 5.0625n 0 14.9375n 0 15.0625n {vdd} 84.9375n {vdd} 85.0625n 0 94.9375n 0 95.0625n {vdd})
vsteer12 steer12_src 0 pwl(0 0 14.9375n 0 15.0625n {vdd} 24.9375n {vdd} 25.0625n 0 34.9375n 0 35.0625n {vdd} 44.9375n {vdd} 45.0625n 0 54.9375n 0 55.0625n {vdd} 64.9375n {vdd} 65.0625n 0 74.9375n 0 75.0625n {vdd} 84.9375n {vdd} 85.0625n 0 104.9375n 0 105.0625n {vdd} 114.9375n {vdd} 115.0625n 0 124.9375n 0 125.0625n {vdd} 134.9375n {vdd} 135.0625n 0 144.9375n 0 145.0625n {vdd} 154.9375n {vdd} 155.0625n 0)
vsteer13 steer13_src 0 pwl(0 {vdd} 4.9375n {vdd} 5.0625n 0 24.9375n 0 25.0625n {vdd} 34.9375n {vdd} 35.0625n 0 44.9375n 0 45.0625n {vdd} 54.9375n {vdd} 55.0625n 0 64.9375n 0 65.0625n {vdd} 74.9375n {vdd} 75.0625n 0 94.9375n 0 95.0625n {vdd} 104.9375n {vdd} 105.0625n 0 114.9375n 0 115.0625n {vdd} 124.9375n {vdd} 125.0625n 0 134.9375n 0 135.0625n {vdd} 144.9375n {vdd} 145.0625n 0 154.9375n 0 155.0625n {vdd})
vsteer14 steer14_src 0 pwl(0 0 4.9375n 0 5.0625n {vdd} 14.9375n {vdd} 15.0625n 0 84.9375n 0 85.0625n {vdd} 94.9375n {vdd} 95.0625n 0)
vsteer15 steer15_src 0 pwl(0 0 34.9375n 0 35.0625n {vdd} 44.9375n {vdd} 45.0625n 0 54.9375n 0 55.0625n {vdd} 64.9375n {vdd} 65.0625n 0 104.9375n 0 105.0625n {vdd} 114.9375n {vdd} 115.0625n 0 124.9375n 0 125.0625n {vdd} 134.9375n {vdd} 135.0625n 0 144.9375n 0 145.0625n {vdd} 154.9375n {vdd} 155.0625n 0)
vsteer16 steer16_src 0 pwl(0 0 24.9375n 0 25.0625n {vdd} 34.9375n {vdd} 35.0625n 0 44.9375n 0 45.0625n {vdd} 54.9375n {vdd} 55.0625n 0 64.9375n 0 65.0625n {vdd} 74.9375n {vdd} 75.0625n 0 114.9375n 0 115.0625n {vdd} 124.9375n {vdd} 125.0625n 0 134.9375n 0 135.0625n {vdd} 144.9375n {vdd} 145.0625n 0)
vsteer17 steer17_src 0 pwl(0 {vdd} 24.9375n {vdd} 25.0625n 0 74.9375n 0 75.0625n {vdd} 104.9375n {vdd} 105.0625n 0 154.9375n 0 155.0625n {vdd})
vsteer18 steer18_src 0 pwl(0 0 34.9375n 0 35.0625n {vdd} 44.9375n {vdd} 45.0625n 0 54.9375n 0 55.0625n {vdd} 64.9375n {vdd} 65.0625n 0 124.9375n 0 125.0625n {vdd} 134.9375n {vdd} 135.0625n 0)
vsteer19 steer19_src 0 pwl(0 0 44.9375n 0 45.0625n {vdd} 54.9375n {vdd} 55.0625n 0 114.9375n 0 115.0625n {vdd} 124.9375n {vdd} 125.0625n 0 134.9375n 0 135.0625n {vdd} 144.9375n {vdd} 145.0625n 0)
vsteer20 steer20_src 0 pwl(0 {vdd} 34.9375n {vdd} 35.0625n 0 64.9375n 0 65.0625n {vdd} 114.9375n {vdd} 115.0625n 0 144.9375n 0 145.0625n {vdd})
vsteer21 steer21_src 0 pwl(0 0 124.9375n 0 125.0625n {vdd} 134.9375n {vdd} 135.0625n 0)
vsteer22 steer22_src 0 pwl(0 0 44.9375n 0 45.0625n {vdd} 54.9375n {vdd} 55.0625n 0)
vsteer23 steer23_src 0 pwl(0 {vdd} 44.9375n {vdd} 45.0625n 0 54.9375n 0 55.0625n {vdd} 124.9375n {vdd} 125.0625n 0 134.9375n 0 135.0625n {vdd})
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
tran 10p 164n 0 100p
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

donvec sweep: the sixteen codes in the order 7n mod 16, 20 ns each, at the LO frequency f_lo
.include ../circuit/donvec_top.sp

.param f_lo=250e6
.param ramp=125p
.csparam lo_hz={f_lo}
.csparam supply_v={vdd}

* time step capped at 100 ps, a fortieth of the lo period at 250 MHz. Against a 50 ps cap this
* moves every code's phase by -0.06 to -0.10 deg, at typical and at ss, 1.62 V, 85 C, but each
* phase error by under 0.03 deg. A 125 ps cap lets the phase error at typical grow from 0.19 to
* 0.26 deg. At 400 MHz the same cap reads 0.317 deg at typical against 0.309 with 62.5 ps.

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

* symbol clock, rising at 10 ns + 20 ns k
vclk clk_src 0 pulse(0 {vdd} {10n-ramp/2} {ramp} {ramp} {10n-ramp} 20n)
rclk clk_src clk 100

* reset and test inputs, 5 ns after the falling edge
vrst rst_src 0 pwl(0 0 5n 0 5.125n {vdd})
rrst rst_src rst_n 100
vten test_en_src 0 0
rten test_en_src test_en 100
vtq test_q_src 0 0
rtq test_q_src test_q 100

* symbols 9 (lead), then 0 7 14 5 12 3 10 1 8 15 6 13 4 11 2 9, captured from 10 ns on
vsym0 sym0_src 0 pwl(0 0 5n 0 5.125n {vdd} 25n {vdd} 25.125n 0 45n 0 45.125n {vdd} 65n {vdd} 65.125n 0 85n 0
+ 85.125n {vdd} 105n {vdd} 105.125n 0 125n 0 125.125n {vdd} 145n {vdd} 145.125n 0 165n 0
+ 165.125n {vdd} 185n {vdd} 185.125n 0 205n 0 205.125n {vdd} 225n {vdd} 225.125n 0 245n 0
+ 245.125n {vdd} 265n {vdd} 265.125n 0 285n 0 285.125n {vdd} 305n {vdd} 305.125n 0 325n 0
+ 325.125n {vdd}
+ )
vsym1 sym1_src 0 pwl(0 0 45n 0 45.125n {vdd} 85n {vdd} 85.125n 0 125n 0 125.125n {vdd} 165n {vdd} 165.125n 0
+ 205n 0 205.125n {vdd} 245n {vdd} 245.125n 0 285n 0 285.125n {vdd} 325n {vdd} 325.125n 0
+ )
vsym2 sym2_src 0 pwl(0 0 45n 0 45.125n {vdd} 125n {vdd} 125.125n 0 205n 0 205.125n {vdd} 285n {vdd} 285.125n 0
+ )
vsym3 sym3_src 0 pwl(0 0 5n 0 5.125n {vdd} 25n {vdd} 25.125n 0 65n 0 65.125n {vdd} 85n {vdd} 85.125n 0
+ 105n 0 105.125n {vdd} 125n {vdd} 125.125n 0 145n 0 145.125n {vdd} 165n {vdd} 165.125n 0
+ 185n 0 185.125n {vdd} 225n {vdd} 225.125n 0 245n 0 245.125n {vdd} 265n {vdd} 265.125n 0
+ 285n 0 285.125n {vdd} 305n {vdd} 305.125n 0 325n 0 325.125n {vdd}
+ )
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

.control
save v(op) v(on) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) i(vvdd)
tran 10p 350n 0 100p
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(op) v(on) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) i(vvdd)
print lo_hz
print supply_v
let accepted_points = length(time)
print accepted_points
rusage trantime
.endc
.end

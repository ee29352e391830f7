donvec modes: every symbol of 8-PSK, QPSK and BPSK in turn, then squelch on and off
.include ../circuit/donvec_top.sp

.param f_lo=250e6
.param ramp=125p
.csparam lo_hz={f_lo}
.csparam stop_s=360e-9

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

* captured from 10 ns on, every 20 ns, with the unused bits set in places
* 8-PSK 0 3 6 1 4 7 2 5 as sym 8 3 14 9 4 7 10 5
* QPSK 0 2 3 1 as sym 12 6 11 1
* BPSK 1 0 as sym 11 14
* squelch for two symbols with 8-PSK 1 (sym 9) set, then released into it for 30 ns
vsym0 sym0_src 0 pwl(0 0 25n 0 25.125n {vdd} 45n {vdd} 45.125n 0 65n 0 65.125n {vdd} 85n {vdd}
+ 85.125n 0 105n 0 105.125n {vdd} 125n {vdd} 125.125n 0 145n 0 145.125n {vdd} 165n {vdd} 165.125n 0
+ 205n 0 205.125n {vdd} 265n {vdd} 265.125n 0 285n 0 285.125n {vdd})
vsym1 sym1_src 0 pwl(0 0 25n 0 25.125n {vdd} 65n {vdd} 65.125n 0 105n 0 105.125n {vdd} 145n {vdd}
+ 145.125n 0 185n 0 185.125n {vdd} 225n {vdd} 225.125n 0 245n 0 245.125n {vdd} 285n {vdd} 285.125n 0)
vsym2 sym2_src 0 pwl(0 0 45n 0 45.125n {vdd} 65n {vdd} 65.125n 0 85n 0 85.125n {vdd} 125n {vdd}
+ 125.125n 0 145n 0 145.125n {vdd} 205n {vdd} 205.125n 0 265n 0 265.125n {vdd} 285n {vdd} 285.125n 0)
vsym3 sym3_src 0 pwl(0 0 5n 0 5.125n {vdd} 25n {vdd} 25.125n 0 45n 0 45.125n {vdd} 85n {vdd}
+ 85.125n 0 125n 0 125.125n {vdd} 145n {vdd} 145.125n 0 165n 0 165.125n {vdd} 185n {vdd} 185.125n 0
+ 205n 0 205.125n {vdd} 225n {vdd} 225.125n 0 245n 0 245.125n {vdd})
rsym0 sym0_src sym0 100
rsym1 sym1_src sym1 100
rsym2 sym2_src sym2 100
rsym3 sym3_src sym3 100
vmode0 mode0_src 0 pwl(0 0 5n 0 5.125n {vdd} 165n {vdd} 165.125n 0 245n 0 245.125n {vdd})
vmode1 mode1_src 0 pwl(0 0 165n 0 165.125n {vdd} 285n {vdd} 285.125n 0)
rmode0 mode0_src mode0 100
rmode1 mode1_src mode1 100
vsquelch squelch_src 0 pwl(0 0 285n 0 285.125n {vdd} 325n {vdd} 325.125n 0)
rsquelch squelch_src squelch 100

xdut iref lo_ip lo_in lo_qp lo_qn clk rst_n sym0 sym1 sym2 sym3 mode0 mode1 squelch test_en test_q op on vdd 0 donvec_top

* next stage
rop op 0 2k
cop op 0 1p
ron on 0 2k
con on 0 1p

.control
save v(op) v(on)
tran 10p 360n 0 100p
set wr_singlescale
set wr_vecnames
wrdata modes.dat v(op) v(on)
print lo_hz
print stop_s
let accepted_points = length(time)
print accepted_points
rusage trantime
.endc
.end

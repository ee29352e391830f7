donvec phase: one code held at steady state, phase and fundamental of v(op) - v(on)
.include ../circuit/donvec_top.sp

.param f_lo=250e6
.param code=2
.param ramp=125p
.csparam lo_hz={f_lo}
.csparam symbol={code}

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

* reset released and the code set 5 ns after the falling edge, captured at 30 ns
vrst rst_src 0 pwl(0 0 25n 0 25.125n {vdd})
rrst rst_src rst_n 100
vten test_en_src 0 0
rten test_en_src test_en 100
vtq test_q_src 0 0
rtq test_q_src test_q 100
vsym0 sym0_src 0 pwl(0 0 25n 0 25.125n {vdd*(code-2*floor(code/2))})
vsym1 sym1_src 0 pwl(0 0 25n 0 25.125n {vdd*(floor(code/2)-2*floor(code/4))})
vsym2 sym2_src 0 pwl(0 0 25n 0 25.125n {vdd*(floor(code/4)-2*floor(code/8))})
vsym3 sym3_src 0 pwl(0 0 25n 0 25.125n {vdd*(floor(code/8)-2*floor(code/16))})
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
save v(op) v(on)
* step capped at 100 ps as in the sweep: at ss, 1.62 V, -40 C the fundamental moves by 0.03 %
* and the phase by 0.06 deg against a 50 ps cap
tran 10p 70n 0 100p
set wr_singlescale
set wr_vecnames
wrdata phase.dat v(op) v(on)
print lo_hz
print symbol
let accepted_points = length(time)
print accepted_points
rusage trantime
.endc
.end

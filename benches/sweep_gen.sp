donvec sweep_gen: the sixteen codes as in bench sweep, on donvec_top_gen with its quadrature generator, after 250 ns of lock from reset
.include ../circuit/donvec_top_gen.sp

.param f_lo=250e6
.param f_in={2*f_lo}
.param duty=0.45
.param ramp=125p
.param lock=250n
.csparam lo_hz={f_lo}
.csparam supply_v={vdd}
.csparam first_edge_s={30n + lock}

* the schedule of bench sweep, every symbol and clock edge delayed by the lock time, reset as there.
* time step capped at 50 ps, not at the 100 ps of bench sweep, because the generator's lines then
* decide the phase. Against 20 ps the largest phase error at typical read 0.261 deg against 0.275
* and the amplitude spread 0.319 dB against 0.311, where 100 ps read 0.183 deg. 20 ps costs twice
* the time points (forward path of commit 47c10cd with an ideal integrating loop, schematic).

* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p

* 2 x lo, 0.4 v a side high at vdd, through 50 ohm
vlo2p lo2p_src 0 pulse({vdd-0.4} {vdd} 0 100p 100p {duty/f_in - 100p} {1/f_in})
vlo2n lo2n_src 0 pulse({vdd} {vdd-0.4} 0 100p 100p {duty/f_in - 100p} {1/f_in})
rlo2p lo2p_src lo2p 50
rlo2n lo2n_src lo2n 50
igen vdd iref_gen 20u
rigen vdd iref_gen 1meg
cigen vdd iref_gen 1p

* symbol clock, rising at 10 ns + lock + 20 ns k
vclk clk_src 0 pulse(0 {vdd} {10n+lock-ramp/2} {ramp} {ramp} {10n-ramp} 20n)
rclk clk_src clk 100

* reset and test inputs, 5 ns after the falling edge
vrst rst_src 0 pwl(0 0 5n 0 5.125n {vdd})
rrst rst_src rst_n 100
vten test_en_src 0 0
rten test_en_src test_en 100
vtq test_q_src 0 0
rtq test_q_src test_q 100

* symbols 9 (lead), then 0 7 14 5 12 3 10 1 8 15 6 13 4 11 2 9, captured from 10 ns + lock on
vsym0 sym0_src 0 pwl(0 0 5n 0 5.125n {vdd} 25n {vdd} 25.125n 0 45n 0 45.125n {vdd} 65n {vdd} 65.125n 0 85n 0
+ 85.125n {vdd} 105n {vdd} 105.125n 0 125n 0 125.125n {vdd} 145n {vdd} 145.125n 0 165n 0
+ 165.125n {vdd} 185n {vdd} 185.125n 0 205n 0 205.125n {vdd} 225n {vdd} 225.125n 0 245n 0
+ 245.125n {vdd} 265n {vdd} 265.125n 0 285n 0 285.125n {vdd} 305n {vdd} 305.125n 0 325n 0
+ 325.125n {vdd}
+ ) td={lock}
vsym1 sym1_src 0 pwl(0 0 45n 0 45.125n {vdd} 85n {vdd} 85.125n 0 125n 0 125.125n {vdd} 165n {vdd} 165.125n 0
+ 205n 0 205.125n {vdd} 245n {vdd} 245.125n 0 285n 0 285.125n {vdd} 325n {vdd} 325.125n 0
+ ) td={lock}
vsym2 sym2_src 0 pwl(0 0 45n 0 45.125n {vdd} 125n {vdd} 125.125n 0 205n 0 205.125n {vdd} 285n {vdd} 285.125n 0
+ ) td={lock}
vsym3 sym3_src 0 pwl(0 0 5n 0 5.125n {vdd} 25n {vdd} 25.125n 0 65n 0 65.125n {vdd} 85n {vdd} 85.125n 0
+ 105n 0 105.125n {vdd} 125n {vdd} 125.125n 0 145n 0 145.125n {vdd} 165n {vdd} 165.125n 0
+ 185n 0 185.125n {vdd} 225n {vdd} 225.125n 0 245n 0 245.125n {vdd} 265n {vdd} 265.125n 0
+ 285n 0 285.125n {vdd} 305n {vdd} 305.125n 0 325n 0 325.125n {vdd}
+ ) td={lock}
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

xdut iref iref_gen lo2p lo2n clk rst_n sym0 sym1 sym2 sym3 mode0 mode1 squelch test_en test_q op on vdd 0 donvec_top_gen

* next stage
rop op 0 2k
cop op 0 1p
ron on 0 2k
con on 0 1p

.control
save v(op) v(on) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_qp) v(xdut.lo_qn) i(vvdd)
tran 10p 600n 0 50p
set wr_singlescale
set wr_vecnames
wrdata sweep_gen.dat v(op) v(on) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_qp) v(xdut.lo_qn) i(vvdd)
print lo_hz
print supply_v
print first_edge_s
let accepted_points = length(time)
print accepted_points
rusage trantime
.endc
.end

donvec quadgen: the quadrature generator with both quads as its load, locking from reset, then a step of the input duty
.include ../circuit/donvec_quadgen.sp
.include ../circuit/donvec_quad.sp

.param f_in=500e6
.param duty=0.45
.param ramp=100p
.param reset_time=5n
.param unit_current=20u

* the step comes 250 ns after reset plus four output cycles at 400 MHz in, so that a loop that
* is still moving inside the reference window before the step reads over 250 ns. the duty moves
* 0.1 of a cycle after a rising edge, where both duties are high, so the input has no glitch.
.param step_time=275n
.param step_at={ramp + (floor(step_time*f_in) + 0.1)/f_in}

* time step capped at 20 ps. Against 10 ps this moved D by under 0.001 deg and the worst edge by
* 1.6 ps, where 30 ps moved the edge by 3.5 ps and 100 ps read 200 ps edges and moved D by 0.03 deg
* (forward path of commit 47c10cd with an ideal integrating loop, typical, schematic)

.csparam lo2_hz={f_in}
.csparam supply_v={vdd}
.csparam reset_s={reset_time}
.csparam step_s={step_at}

* supplies: the generator alone on vgen, which also feeds its reference
vvdd vdd 0 {vdd}
vgen gen_vdd 0 {vdd}
igen gen_vdd iref_gen 20u
rigen gen_vdd iref_gen 1meg
cigen gen_vdd iref_gen 1p

* 2 x lo, 0.4 v a side high at vdd, duty before the step and its complement after
vfirst first 0 pulse(0 1 0 {ramp} {ramp} {duty/f_in - ramp} {1/f_in})
vsecond second 0 pulse(0 1 0 {ramp} {ramp} {(1 - duty)/f_in - ramp} {1/f_in})
blo2p lo2p_src 0 v = {vdd} - 0.4 + 0.4*(time < {step_at} ? v(first) : v(second))
blo2n lo2n_src 0 v = 2*{vdd} - 0.4 - v(lo2p_src)
rlo2p lo2p_src lo2p 50
rlo2n lo2n_src lo2n 50

* reset
vrst rst_src 0 pwl(0 0 {reset_time - ramp/2} 0 {reset_time + ramp/2} {vdd})
rrst rst_src rst_n 100

xgen lo2p lo2n iref_gen rst_n lo_ip lo_in lo_qp lo_qn gen_vdd 0 donvec_quadgen

* each line: the drawn core's lo ring (4.3 ff from its extraction) and the line estimate of donvec_top_gen
cring_ip lo_ip 0 4.3f
cring_in lo_in 0 4.3f
cring_qp lo_qp 0 4.3f
cring_qn lo_qn 0 4.3f
cwire_ip lo_ip 0 10f
cwire_in lo_in 0 10f
cwire_qp lo_qp 0 10f
cwire_qn lo_qn 0 10f

* both quads, 9 units on every tail, into the core's loads and shaping capacitors, tie low
itail_ip tail_ip 0 {9*unit_current}
itail_in tail_in 0 {9*unit_current}
itail_qp tail_qp 0 {9*unit_current}
itail_qn tail_qn 0 {9*unit_current}
xquadi tail_ip tail_in lo_ip lo_in 0 outp outn 0 donvec_quad
xquadq tail_qp tail_qn lo_qp lo_qn 0 outp outn 0 donvec_quad
xrlp vdd outp 0 sky130_fd_pr__res_high_po_2p85 l=6.2
xrln vdd outn 0 sky130_fd_pr__res_high_po_2p85 l=6.2
xcsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=12.5
xcsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=12.5

.control
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vgen)
tran 10p 475n 0 20p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata quadgen.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vgen)
print lo2_hz
print supply_v
print reset_s
print step_s
let accepted_points = length(time)
print accepted_points
rusage trantime
.endc
.end

donvec quadgen_startup: the quadrature generator with both quads as its load, from a 1 us ramp of the supply, the references and the input
.include ../circuit/donvec_quadgen.sp
.include ../circuit/donvec_quad.sp

.param f_in=500e6
.param duty=0.45
.param ramp=100p
.param ramp_time=1u
.param unit_current=20u
.csparam lo2_hz={f_in}
.csparam supply_v={vdd}
.csparam ramp_s={ramp_time}

* the run ends four output cycles at 400 MHz in after 2 us, so the cycles that set the final
* value lie after the 2 us budget and a loop still moving there reads over it.
* time step capped at 40 ps, since only D is read: against 20 ps the start-up time read the same
* 1.084 us and D moved by 0.002 deg (forward path of commit 47c10cd with an ideal integrating
* loop, typical, schematic)

* supplies and reference ramped from zero, the generator alone on vgen, which also feeds its
* reference and its reset
vvdd vdd 0 pwl(0 0 {ramp_time} {vdd})
vgen gen_vdd 0 pwl(0 0 {ramp_time} {vdd})
igen gen_vdd iref_gen pwl(0 0 {ramp_time} 20u)
rigen gen_vdd iref_gen 1meg
cigen gen_vdd iref_gen 1p
rrst gen_vdd rst_n 100

* 2 x lo throughout, high at the supply and 0.4 v under it once the supply is up
vclock clock 0 pulse(0 1 0 {ramp} {ramp} {duty/f_in - ramp} {1/f_in})
blo2p lo2p_src 0 v = v(gen_vdd)*(1 - 0.4/{vdd}*(1 - v(clock)))
blo2n lo2n_src 0 v = v(gen_vdd)*(1 - 0.4/{vdd}*v(clock))
rlo2p lo2p_src lo2p 50
rlo2n lo2n_src lo2n 50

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

* both quads, 9 units on every tail ramped with the supply, into the core's loads, tie low
itail_ip tail_ip 0 pwl(0 0 {ramp_time} {9*unit_current})
itail_in tail_in 0 pwl(0 0 {ramp_time} {9*unit_current})
itail_qp tail_qp 0 pwl(0 0 {ramp_time} {9*unit_current})
itail_qn tail_qn 0 pwl(0 0 {ramp_time} {9*unit_current})
xquadi tail_ip tail_in lo_ip lo_in 0 outp outn 0 donvec_quad
xquadq tail_qp tail_qn lo_qp lo_qn 0 outp outn 0 donvec_quad
xrlp vdd outp 0 sky130_fd_pr__res_high_po_2p85 l=6.2
xrln vdd outn 0 sky130_fd_pr__res_high_po_2p85 l=6.2
xcsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=12.5
xcsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=12.5

.control
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
tran 10p 2.02u 0 40p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata startup.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
print lo2_hz
print supply_v
print ramp_s
let accepted_points = length(time)
print accepted_points
rusage trantime
.endc
.end

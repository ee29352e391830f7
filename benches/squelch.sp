donvec squelch: the 45 deg code, then every group to the dump and the tails tied on one edge, held for 100 ns
.include ../circuit/donvec_bias.sp
.include ../circuit/donvec_core.sp

.param f_lo=250e6
.param ramp=125p
.param edge=8n
.csparam lo_hz={f_lo}
.csparam edge_s={edge}

* the output has settled by the second lo cycle, which is the reference before the edge.
* reltol is a tenth of the default, because the residue is microvolts under 0.8 v of common mode.
* a further tenth moved each of the 30 seeds and the corner run at ss, 1.62 v, -40 c by under 0.1 db.
.options reltol=1e-4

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

* steering of code 2, the groups of 5 and 4 of each array on ip and qp, the rest dumped.
* at the edge the used groups' tail lines fall while their dump lines and the tie rise.
vtail steer_tail_src 0 pwl(0 {vdd} {edge-ramp/2} {vdd} {edge+ramp/2} 0)
vdump steer_dump_src 0 pwl(0 0 {edge-ramp/2} 0 {edge+ramp/2} {vdd})
vtie tie_src 0 pwl(0 0 {edge-ramp/2} 0 {edge+ramp/2} {vdd})
vhigh steer_high_src 0 {vdd}
rtie tie_src tie 100

* i array
rsteer0 steer_tail_src steer0 100
rsteer1 0 steer1 100
rsteer2 steer_dump_src steer2 100
rsteer3 steer_tail_src steer3 100
rsteer4 0 steer4 100
rsteer5 steer_dump_src steer5 100
rsteer6 0 steer6 100
rsteer7 0 steer7 100
rsteer8 steer_high_src steer8 100
rsteer9 0 steer9 100
rsteer10 0 steer10 100
rsteer11 steer_high_src steer11 100

* q array
rsteer12 steer_tail_src steer12 100
rsteer13 0 steer13 100
rsteer14 steer_dump_src steer14 100
rsteer15 steer_tail_src steer15 100
rsteer16 0 steer16 100
rsteer17 steer_dump_src steer17 100
rsteer18 0 steer18 100
rsteer19 0 steer19 100
rsteer20 steer_high_src steer20 100
rsteer21 0 steer21 100
rsteer22 0 steer22 100
rsteer23 steer_high_src steer23 100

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
* 100 ns of squelch after the edge, the step set by the truncation error
tran 100p 108n 0 1n
set wr_singlescale
set wr_vecnames
* 16 digits, because without mismatch the residue can lie under the 11 that wrdata writes by default
set numdgt=16
wrdata squelch.dat v(op) v(on)
print lo_hz
print edge_s
let accepted_points = length(time)
print accepted_points
rusage trantime
.endc
.end

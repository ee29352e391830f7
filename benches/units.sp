donvec units: the current of each steering group of both arrays of the drawn core, tails held near their working level, quads off
.include ../circuit/donvec_bias.sp
.include ../circuit/donvec_core.sp

vvdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p

xbias iref vbn vbc vbf vdd 0 donvec_bias

* tails 0.85 v under the supply, the mean level of a tail carrying units in the sweep at ss, 1.62 v, -40 c
vtail tail 0 {vdd-0.85}
vmeter_ip tail ip 0
vmeter_in tail in 0
vmeter_qp tail qp 0
vmeter_qn tail qn 0

* lo lines and tie low, so that the quads and the squelch switches are off and each tail's
* current is its units' alone
xcore vbn vbc vbf 0 0 0 0 0 ip in qp qn outp outn op on vdd vdd 0
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11
+ steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23
+ donvec_core

* state a: groups of 5 to the positive tails, groups of 4 to the negative ones, the rest dumped
* state b: groups of 3 to the positive tails, single units to the negative ones, the rest dumped
va state_a 0 {vdd}
vb state_b 0 0
.csparam vdd_v={vdd}
rsteer0 steer0 state_a 100
rsteer1 steer1 0 100
rsteer2 steer2 state_b 100
rsteer3 steer3 0 100
rsteer4 steer4 state_a 100
rsteer5 steer5 state_b 100
rsteer6 steer6 state_b 100
rsteer7 steer7 0 100
rsteer8 steer8 state_a 100
rsteer9 steer9 0 100
rsteer10 steer10 state_b 100
rsteer11 steer11 state_a 100
rsteer12 steer12 state_a 100
rsteer13 steer13 0 100
rsteer14 steer14 state_b 100
rsteer15 steer15 0 100
rsteer16 steer16 state_a 100
rsteer17 steer17 state_b 100
rsteer18 steer18 state_b 100
rsteer19 steer19 0 100
rsteer20 steer20 state_a 100
rsteer21 steer21 0 100
rsteer22 steer22 state_b 100
rsteer23 steer23 state_a 100

.control
save i(vmeter_ip) i(vmeter_in) i(vmeter_qp) i(vmeter_qn)
op
let i5 = i(vmeter_ip)
let i4 = i(vmeter_in)
let q5 = i(vmeter_qp)
let q4 = i(vmeter_qn)
print i5 i4 q5 q4
alter va dc=0
alter vb dc=$&vdd_v
op
let i3 = i(vmeter_ip)
let i1 = i(vmeter_in)
let q3 = i(vmeter_qp)
let q1 = i(vmeter_qn)
print i3 i1 q3 q1
.endc
.end

donvec bias: donvec_bias with the drawn core, every unit dumped, the quads off, levels, sinks and start-up from a supply ramp
.include ../circuit/donvec_bias.sp
.include ../circuit/donvec_core.sp

.param ramp_time=1u
.csparam supply_v={vdd}
.csparam ramp_s={ramp_time}

* supply and reference, dc levels for the operating point, both ramped from zero in the transient
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})
iref vdd iref dc 20u pwl(0 0 {ramp_time} 20u)
riref vdd iref 1meg
ciref vdd iref 1p

* ammeters on the block supplies
vbias_meter vdd bias_vdd 0
vdump_meter vdd dac_vdd 0
vout_meter vdd out_vdd 0
vsink_meter out_vss 0 0

xbias iref vbn vbc vbf bias_vdd 0 donvec_bias

* every group to the dump, lines from the logic supply through 100 ohm, lo lines low so the quads
* are off, and the output stage with no quad current. the core's ground returns the units and the
* follower sinks through vsink_meter
xcore vbn vbc vbf 0 0 0 0 0 ip in qp qn outp outn op on dac_vdd out_vdd out_vss
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11
+ steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23
+ donvec_core
rsteer0 steer0 0 100
rsteer1 steer1 0 100
rsteer2 steer2 vdd 100
rsteer3 steer3 0 100
rsteer4 steer4 0 100
rsteer5 steer5 vdd 100
rsteer6 steer6 0 100
rsteer7 steer7 0 100
rsteer8 steer8 vdd 100
rsteer9 steer9 0 100
rsteer10 steer10 0 100
rsteer11 steer11 vdd 100
rsteer12 steer12 0 100
rsteer13 steer13 0 100
rsteer14 steer14 vdd 100
rsteer15 steer15 0 100
rsteer16 steer16 0 100
rsteer17 steer17 vdd 100
rsteer18 steer18 0 100
rsteer19 steer19 0 100
rsteer20 steer20 vdd 100
rsteer21 steer21 0 100
rsteer22 steer22 0 100
rsteer23 steer23 vdd 100

* next stage
rop op 0 2k
cop op 0 1p
ron on 0 2k
con on 0 1p

.control
save v(vbn) v(vbc) v(vbf) i(vdump_meter) i(vbias_meter) i(vsink_meter) @m.xbias.xfollower_ref.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
op
let follower_ref = @m.xbias.xfollower_ref.msky130_fd_pr__nfet_01v8[id]
* the sinks alone: the core's ground current less the units', which the dump rail carries
let sinks = i(vsink_meter) - i(vdump_meter)
wrdata bias_op.dat v(vbn) v(vbc) v(vbf) i(vdump_meter) i(vbias_meter) sinks follower_ref
tran 2n 4u 0 2n
wrdata bias_start.dat i(vdump_meter)
print supply_v
print ramp_s
.endc
.end

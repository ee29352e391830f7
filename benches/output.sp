donvec output: the drawn core's output stage driven at outp and outn by quad currents of 0 to 18 units a side, every unit dumped, levels, gain, shaping pole and supply
.include ../circuit/donvec_bias.sp
.include ../circuit/donvec_core.sp

.param unit_current=20u
.csparam unit_a={unit_current}

vvdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p

xbias iref vbn vbc vbf vdd 0 donvec_bias

* every group dumped, the quads off with their tails held at a working level, so that the
* drains load outp and outn with no current of their own
vdump_meter vdd dump_vdd 0
vtail tail 0 {vdd-0.85}
vout_meter vdd out_vdd 0
xcore vbn vbc vbf 0 0 0 0 0 tail tail tail tail outp outn op on dump_vdd out_vdd 0
+ 0 0 dump_vdd 0 0 dump_vdd 0 0 dump_vdd 0 0 dump_vdd
+ 0 0 dump_vdd 0 0 dump_vdd 0 0 dump_vdd 0 0 dump_vdd
+ donvec_core
* quad currents, 9 units a side at rest, the ac drive on outp
isp outp 0 dc {9*unit_current} ac 1
isn outn 0 dc {9*unit_current}

* next stage
rop op 0 2k
cop op 0 1p
ron on 0 2k
con on 0 1p

.control
save v(outp) v(outn) v(op) v(on) i(vout_meter)
set wr_singlescale
set wr_vecnames
op
let supply = i(vout_meter)
wrdata output_op.dat v(outp) v(op) supply
dc isp 0 360u 5u
wrdata output_dc.dat v(outp) v(op) v(on)
ac dec 40 1meg 10g
let outp_re = real(v(outp))
let outp_im = imag(v(outp))
let op_re = real(v(op))
let op_im = imag(v(op))
wrdata output_ac.dat outp_re outp_im op_re op_im
* again with no quad current, the empty output whose load and shaping capacitor the model takes
alter isp dc = 0
alter isn dc = 0
ac dec 40 1meg 10g
let outp_re = real(v(outp))
let outp_im = imag(v(outp))
let op_re = real(v(op))
let op_im = imag(v(op))
wrdata output_ac_empty.dat outp_re outp_im op_re op_im
print unit_a
.endc
.end

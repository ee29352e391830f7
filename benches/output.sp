donvec output: donvec_output driven at outp and outn by quad currents of 0 to 18 units a side, levels, gain, shaping pole and supply
.include ../circuit/donvec_bias.sp
.include ../circuit/donvec_output.sp

.param unit_current=20u
.csparam unit_a={unit_current}

vvdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p

xbias iref vbn vbc vbf vdd 0 donvec_bias

* quad currents, 9 units a side at rest, the ac drive on outp
vout_meter vdd out_vdd 0
xout outp outn vbf op on out_vdd 0 donvec_output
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
print unit_a
.endc
.end

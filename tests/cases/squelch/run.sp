* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 klu
.temp 27
.param vdd=1.8
.include cells.spice
.param f_lo=250e6
.param ramp=125p
.param edge=8n
.csparam lo_hz={f_lo}
.csparam edge_s={edge}
.options reltol=1e-4
vvdd vdd 0 {vdd}
iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p
vloip lo_ip_src 0 pulse({vdd-0.5} {vdd} {0.75/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})
vloin lo_in_src 0 pulse({vdd} {vdd-0.5} {0.75/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})
vloqp lo_qp_src 0 pulse({vdd-0.5} {vdd} {0.5/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})
vloqn lo_qn_src 0 pulse({vdd} {vdd-0.5} {0.5/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})
rloip lo_ip_src lo_ip 100
rloin lo_in_src lo_in 100
rloqp lo_qp_src lo_qp 100
rloqn lo_qn_src lo_qn 100
vtail steer_tail_src 0 pwl(0 {vdd} {edge-ramp/2} {vdd} {edge+ramp/2} 0)
vdump steer_dump_src 0 pwl(0 0 {edge-ramp/2} 0 {edge+ramp/2} {vdd})
vtie tie_src 0 pwl(0 0 {edge-ramp/2} 0 {edge+ramp/2} {vdd})
vhigh steer_high_src 0 {vdd}
rtie tie_src tie 100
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
xbias iref vbn vbc vbf vdd 0 donvec_bias
xdac vbn vbc ip in qp qn vdd 0  steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11  steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23  donvec_dac
xquadi ip in lo_ip lo_in tie outp outn 0 donvec_quad
xquadq qp qn lo_qp lo_qn tie outp outn 0 donvec_quad
xout outp outn vbf op on vdd 0 donvec_output
rop op 0 2k
cop op 0 1p
ron on 0 2k
con on 0 1p
.control
save v(op) v(on)
tran 100p 108n 0 1n
set wr_singlescale
set wr_vecnames
wrdata squelch.dat v(op) v(on)
print lo_hz
print edge_s
let accepted_points = length(time)
print accepted_points
rusage trantime
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end

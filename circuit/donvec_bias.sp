.subckt donvec_bias iref vbn vbc vbf vdd vss

* reference branch, replica of one unit
Xfeed iref vbn vss sky130_fd_pr__res_high_po w=0.69 l=26 $ lifts iref to bias the copy cascode, keeps the bench capacitance off vbn
Xref_cascode vbn vbc ref_mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the unit cascode
Xref_source ref_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as the unit source

* copy into the pmos mirror
* the copy cascode takes its gate from iref, not vbc. with vbc the mirror and the vbc generator
* could rest at zero current at power-up.
Xcopy_cascode pgate iref copy_mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the unit cascode
Xcopy_source copy_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as the unit source, a half copy reads 7 % low
Xmirror_in pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt and wide for headroom at 1.62 v, long against the vds mismatch
Xmirror_vbc vbc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 ua

* cascode gate, half unit cascode on a triode device
Xgate_cascode vbc vbc gate_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same vgs and body effect as the unit cascode
Xgate_set gate_mid vbc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, sets the source vds near 0.27 v

* follower sink reference
* fed from vdd through res_high_po, not from the mirror: the sinks then draw more at high supply
* and low resistance, which keeps op inside 0.35 to 0.9 v at both ends of the supply range
Xfeed_vbf vdd vbf vss sky130_fd_pr__res_high_po w=0.69 l=100 $ 20 ua at tt, 14 to 27 ua over the corners
Xfollower_ref vbf vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ exactly the sink device of the output stage, mirrored 1:24 to each side

* bypass
Xbypass_vbn vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 pf, lvt so the cap is inverted at vbn
Xbypass_vbc vss vbc vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=10 nf=4 ad=11.6 as=11.6 pd=83.48 ps=83.48 $ 5.8 pf, holds the cascode gates against the switch kicks
Xbypass_vbf vss vbf vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 pf

.ends donvec_bias

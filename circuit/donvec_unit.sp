.subckt donvec_unit vbn vbc to_p to_n to_d tp tn vdd vss

* source and cascode
Xsource mid vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 7.5 um2 for 1.1 % sigma, vdsat 0.2 v
Xcascode common vbc mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for vdsat near 0.12 v

* data switches
Xswitch_p tp to_p common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drain on the tail. saturated, 0.18 to 0.23 v across it at ss -40 c, triode only in the lo crossing dip
Xswitch_n tn to_n common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as switch_p
Xswitch_d vdd to_d common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as switch_p

.ends donvec_unit

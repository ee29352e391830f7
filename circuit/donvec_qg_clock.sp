.subckt donvec_qg_clock lo2p lo2n vtp vtn ckp ckn iref_gen vdd vss

* input stage, s1p follows lo2p
xload1p vdd s1p vss sky130_fd_pr__res_high_po w=0.69 l=14.6 $ 7.2 kohm, 0.29 v swing
xload1n vdd s1n vss sky130_fd_pr__res_high_po w=0.69 l=14.6
xin1p s1n lo2p tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1n s1p lo2n tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1 tail1 iref_gen vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 ua
xcap1p s1p vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcap1n s1n vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* duty trim, vtp pulls s1p down and so shortens the high time of ckp
xtrimp s1p vtp tailt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrimn s1n vtn tailt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailt tailt iref_gen vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 24 ua

* restoring stage, loads hung from a shift resistor
xshift vdd top2 vss sky130_fd_pr__res_high_po w=0.69 l=5.6 $ 0.3 v at 60 ua
xload2p top2 ckp vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xload2n top2 ckn vss sky130_fd_pr__res_high_po w=0.69 l=11.6
xin2p ckn s1p tail2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin2n ckp s1n tail2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail2 tail2 iref_gen vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 ua

.ends donvec_qg_clock

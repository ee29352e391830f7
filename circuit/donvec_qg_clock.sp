.subckt donvec_qg_clock lo2p lo2n vtp vtn ckp ckn iref_gen vdd vss

* input stage, s1p follows lo2p
* the loads and capacitors set a pole near 150 ps, which turns the trim current into time
xload1p vdd s1p vss sky130_fd_pr__res_high_po w=0.69 l=14.6 $ 7.2 kohm, 0.29 v swing
xload1n vdd s1n vss sky130_fd_pr__res_high_po w=0.69 l=14.6
xcap1p s1p vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcap1n s1n vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xin1p s1n lo2p tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1n s1p lo2n tail1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1 tail1 iref_gen vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 ua

* duty trim, vtp pulls s1p down and so shortens the high time of ckp
* native, because vtn sits near vdd / 2: an lvt pair at ss, -40 c left its tail at 0.1 v
xtrimp s1p vtp tailt vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrimn s1n vtn tailt vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailt tailt iref_gen vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 24 ua, 0.6 of the input stage

* restoring stage, loads hung from a shift resistor so that the latches' clock pairs stay saturated
xshift vdd top2 vss sky130_fd_pr__res_high_po w=0.69 l=4.5 $ 0.22 v
xload2p top2 ckp vss sky130_fd_pr__res_high_po w=0.69 l=11 $ 5.6 kohm, 0.45 v swing
xload2n top2 ckn vss sky130_fd_pr__res_high_po w=0.69 l=11
xin2p ckn s1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at ss, -40 c
xin2n ckp s1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail2 iref_gen vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 80 ua

.ends donvec_qg_clock

.subckt donvec_qg_divider ckp ckn lo_ip lo_in lo_qp lo_qn iref_gen vdd vss

* master, tracks while ckp is high, from the slave's inverted output
xmaster qn qp ckp ckn mp mn iref_gen vdd vss donvec_qg_latch

* slave, tracks while ckn is high
xslave mp mn ckn ckp qp qn iref_gen vdd vss donvec_qg_latch

* the master moves on the rising edge of ckp and the slave one clock high time later, so lo_q is the master's
xdrive_q mp mn lo_qp lo_qn iref_gen vdd vss donvec_qg_driver
xdrive_i qp qn lo_ip lo_in iref_gen vdd vss donvec_qg_driver

.ends donvec_qg_divider

.subckt donvec_qg_latch dp dn track hold op on iref_gen vdd vss

* loads
* a swing near 0.5 v, because the drivers' input pairs need most of 0.4 v to steer 0.55 ma
xloadp vdd op vss sky130_fd_pr__res_high_po w=0.69 l=6.6 $ 3.6 kohm
xloadn vdd on vss sky130_fd_pr__res_high_po w=0.69 l=6.6

* data and keep pairs, lvt for headroom at ss, -40 c
xdatap on dp sample vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdatan op dn sample vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeepp on op keep vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeepn op on keep vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* clock pair and tail
xclockt sample track tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockh keep hold tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail iref_gen vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ 140 ua

.ends donvec_qg_latch

.subckt donvec_qg_driver inp inn outp outn iref_gen vdd vss

* loads, 0.47 v settled swing at typical, 0.53 v at ss, -40 c, where the quads have the least tail headroom
xloadp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=6.25 $ 840 ohm
xloadn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=6.25

* input pair and tail
* 8 um: a 16 um pair slowed the latch more than it sped the steering, and 5 um no longer steered fully
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail tail iref_gen vss vss sky130_fd_pr__nfet_01v8 w=104 l=1 nf=8 ad=15.08 as=18.85 pd=106.32 ps=132.9 $ 520 ua

.ends donvec_qg_driver

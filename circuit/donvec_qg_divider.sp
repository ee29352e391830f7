.subckt donvec_qg_divider ckp ckn lo_ip lo_in lo_qp lo_qn iref_gen vdd vss

* master, tracks while ckp is high, from the slave's inverted output
xmaster qn qp ckp ckn mp mn iref_gen vdd vss donvec_qg_latch

* slave, tracks while ckn is high
xslave mp mn ckn ckp qp qn iref_gen vdd vss donvec_qg_latch

* the master moves on the rising clock edge and the slave a clock high time later, so lo_q is the master's
xdrive_q mp mn lo_qp lo_qn iref_gen vdd vss donvec_qg_driver
xdrive_i qp qn lo_ip lo_in iref_gen vdd vss donvec_qg_driver

.ends donvec_qg_divider

.subckt donvec_qg_latch dp dn track hold op on iref_gen vdd vss
xloadp vdd op vss sky130_fd_pr__res_high_po w=0.69 l=8.6 $ 4.3 kohm, 0.34 v swing
xloadn vdd on vss sky130_fd_pr__res_high_po w=0.69 l=8.6
xdatap on dp sample vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdatan op dn sample vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeepp on op keep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeepn op on keep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockt sample track tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockh keep hold tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tail iref_gen vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=33.58 ps=33.58 $ 80 ua
.ends donvec_qg_latch

.subckt donvec_qg_driver inp inn outp outn iref_gen vdd vss
xloadp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=6.2 $ about 830 ohm
xloadn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=6.2
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=5.16 ps=16.58
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=5.16 ps=16.58
xtail tail iref_gen vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=8 ad=17.4 as=20.88 pd=124.64 ps=149.22 $ 600 ua
.ends donvec_qg_driver

.subckt donvec_quadgen lo2p lo2n iref_gen rst_n lo_ip lo_in lo_qp lo_qn vdd vss

* own mirror from iref_gen, so the generator's current does not move with the modulator's bias
* every tail below is nfet_01v8 l=1 with its gate on iref_gen, 20 ua for each 4 um of width
Xref iref_gen iref_gen vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbypass vss iref_gen vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 pf

* forward path: clock buffer with its duty trim, divide-by-two and line drivers
xclock lo2p lo2n vtp vtn ckp ckn iref_gen vdd vss donvec_qg_clock
xdivider ckp ckn lo_ip lo_in lo_qp lo_qn iref_gen vdd vss donvec_qg_divider

* loop: quadrature detector on the lines at the quads' gates, integrator, trim control
xloop lo_ip lo_in lo_qp lo_qn rst_n vtp vtn iref_gen vdd vss donvec_qg_loop

.ends donvec_quadgen

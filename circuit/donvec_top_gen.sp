.subckt donvec_top_gen iref iref_gen lo2p lo2n clk rst_n sym0 sym1 sym2 sym3 mode0 mode1 squelch test_en test_q op on vdd vss

* bias and logic
xbias iref vbn vbc vbf vdd vss donvec_bias
xlogic clk rst_n sym0 sym1 sym2 sym3 mode0 mode1 squelch test_en test_q
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11 steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23 tie
+ vdd vss donvec_logic

* quadrature generator, reset with the logic
xquadgen lo2p lo2n iref_gen rst_n lo_ip lo_in lo_qp lo_qn vdd vss donvec_quadgen

* the drawn signal path: arrays, quads, loads, shaping capacitors and followers.
* the dump rail and the output stage's supply are joined here.
xcore vbn vbc vbf lo_ip lo_in lo_qp lo_qn tie ip in qp qn outp outn op on vdd vdd vss
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11
+ steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23
+ donvec_core

* estimated wiring between the cells, from the floorplan in the readme: the bias beside the core's
* top edge, vbn and vbc about 60 um of met2 to the arrays' bias risers, vbf about 150 um down the
* core's side to the output stage
cwire_vbn vbn vss 6f
cwire_vbc vbc vss 6f
cwire_vbf vbf vss 15f

* lo lines from the line drivers, which stand at the quads beside the core's left (i) and right (q)
* edges, to the core's lo ports and the detector's tap: about 100 um of met2 a line at 0.1 ff/um as
* for vbn and vbc, 10 ff. the lo ring inside the core is in its extracted netlist.
cwire_ip lo_ip vss 10f
cwire_in lo_in vss 10f
cwire_qp lo_qp vss 10f
cwire_qn lo_qn vss 10f

* follower p-well to deep n-well junctions, about 57 um2 each, which extraction leaves out
* but for the linear 6.6 ff that it already counts from op and on to vdd
cwell_op op vdd 19f
cwell_on on vdd 19f
.ends

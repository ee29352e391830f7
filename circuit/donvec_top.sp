.subckt donvec_top iref lo_ip lo_in lo_qp lo_qn clk rst_n sym0 sym1 sym2 sym3 mode0 mode1 squelch test_en test_q op on vdd vss

* bias and logic
xbias iref vbn vbc vbf vdd vss donvec_bias
xlogic clk rst_n sym0 sym1 sym2 sym3 mode0 mode1 squelch test_en test_q
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11 steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23 tie
+ vdd vss donvec_logic

* unit arrays
xdac vbn vbc ip in qp qn vdd vss
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11 steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23
+ donvec_dac

* switching quads, summed at outp and outn
xquadi ip in lo_ip lo_in tie outp outn vss donvec_quad
xquadq qp qn lo_qp lo_qn tie outp outn vss donvec_quad

* loads and followers
xout outp outn vbf op on vdd vss donvec_output
.ends

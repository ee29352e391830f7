.subckt donvec_core vbn vbc vbf lo_ip lo_in lo_qp lo_qn tie ip in qp qn outp outn op on vdump vdd vss
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11
+ steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23

* the drawn signal path: both unit arrays, both quads against the arrays' tail edge,
* the loads, the shaping capacitors and the followers with their sinks.
* the tails and the summing nodes are ports only so that benches can hold or drive them;
* vdump is the arrays' dump rail, a port of its own so that a bench can read the unit current,
* and vdd feeds the loads and the followers. the top level joins the two.

xdac vbn vbc ip in qp qn vdump vss
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11
+ steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23
+ donvec_dac

xquadi ip in lo_ip lo_in tie outp outn vss donvec_quad
xquadq qp qn lo_qp lo_qn tie outp outn vss donvec_quad

xout outp outn vbf op on vdd vss donvec_output

.ends donvec_core

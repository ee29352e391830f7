.subckt donvec_output outp outn vbf op on vdd vss

* loads, about 850 ohm typical, 940 ohm at ss -40 c with res high
xrlp vdd outp vss sky130_fd_pr__res_high_po_2p85 l=6.2
xrln vdd outn vss sky130_fd_pr__res_high_po_2p85 l=6.2

* shaping capacitors, with the loads, quad drains, wiring and followers a pole near 1.85 x 250 mhz at tt (bench output, drawn core)
xcsp outp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=12.5
xcsn outn vss sky130_fd_pr__cap_mim_m3_1 w=13 l=12.5

* source followers, body tied to source in a p-well of their own over a deep n-well at vdd.
* without the body effect the 45 deg fundamental at ss, 85 c with res low is 13 % higher.
* l=0.5, not 1: the bootstrapped cgs of a 96/1 follower made the quad lag follow the output swing, 1.04 deg of lag spread.
xfp vdd outp op op sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xfn vdd outn on on sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* magic extracts no device for the p-well to deep n-well junction (57 um2, 30.5 um a well), and the kit's
* pw2dn diode carries a series resistance of picoohms that stalls the time step, so the top level carries
* the junction as a fixed estimate

* sinks, 24 x 14 ua at ss 1.62 v (27 ua at ff 1.98 v)
* 0.34 ma plus 0.175 ma in the 2 kohm load at 0.35 v carries 1.2 x 1 pf x 0.4 v/ns, the steepest fall after a symbol edge
* junctions as drawn: each drain strip serves two fingers, and each side has two of the row ends
xsp op vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.29 as=0.314 pd=2.29 ps=2.48 m=24
xsn on vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.29 as=0.314 pd=2.29 ps=2.48 m=24

.ends donvec_output

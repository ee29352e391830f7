.subckt donvec_output outp outn vbf op on vdd vss

* loads, about 850 ohm typical, 940 ohm at ss -40 c with res high
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=6.2
xrln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=6.2

* shaping capacitors, with the loads, quad drains and followers a pole at 1.74 x 250 mhz at tt
xcsp outp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=12.5
xcsn outn vss sky130_fd_pr__cap_mim_m3_1 w=13 l=12.5

* source followers
* w/l=128 lifts op by 55 to 130 mv over w=48 l=1, more than the 20 to 40 mv that the 24 sinks below take from it.
* l=0.5, not 1: the bootstrapped cgs of a 96/1 follower made the quad lag follow the output swing, 1.04 deg of lag spread.
xfp vdd outp op vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xfn vdd outn on vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* sinks, 24 x 14 ua at ss 1.62 v (27 ua at ff 1.98 v)
* 0.34 ma plus 0.175 ma in the 2 kohm load at 0.35 v carries 1.2 x 1 pf x 0.4 v/ns, the steepest fall after a symbol edge
* junctions as drawn: each drain strip serves two fingers, and each side has two of the row ends
xsp op vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.29 as=0.314 pd=2.29 ps=2.48 m=24
xsn on vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.29 as=0.314 pd=2.29 ps=2.48 m=24

.ends donvec_output

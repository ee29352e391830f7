.subckt donvec_quad tp tn lop lon tie outp outn vss

* switches of tail tp
* lvt because nfet_01v8 leaves the tail below 0.55 v at the lo crossing at ss, 1.62 v, -40 c
* w=12 keeps the crossing tail above 0.55 v at 13 units, l=0.15 for the least tail capacitance
* drains outside, so the tail sees only the shared inner diffusion. the middle drain of each row
* is shared by a tp and a tn switch, half its area to each
xtpp outn lop tp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=2.61 as=1.74 pd=18.87 ps=12.58
xtpn outp lon tp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=2.61 as=1.74 pd=18.87 ps=12.58

* switches of tail tn
xtnp outp lop tn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=2.61 as=1.74 pd=18.87 ps=12.58
xtnn outn lon tn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=2.61 as=1.74 pd=18.87 ps=12.58

* squelch tie, closed only in squelch, so the recharge of the floating tails is common mode
* native, because the tails float up to within a threshold of vdd, where an nfet_01v8 or lvt tie
* with its gate at vdd no longer conducts. least size. the three share one strip, outp, tp, tn, outn,
* so each tail region is split between two of them
xtie tp tie tn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 nf=1 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* squelch lifts, the tails taken up to the summing nodes, which the loads hold at vdd in squelch.
* the quad switches then carry no recharge current, and only their capacitance mismatch is left.
xliftp outp tie tp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xliftn outn tie tn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

.ends donvec_quad

.subckt donvec_quad tp tn lop lon tie outp outn vss

* switches of tail tp
* lvt because nfet_01v8 leaves the tail below 0.55 v at the lo crossing at ss, 1.62 v, -40 c
* w=12 keeps the crossing tail above 0.55 v at 13 units, l=0.15 for the least tail capacitance
* drains outside, so the tail sees only the shared inner diffusion
xtpp outn lop tp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xtpn outp lon tp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58

* switches of tail tn
xtnp outp lop tn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xtnn outn lon tn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58

* squelch tie, closed only in squelch, so the recharge of the floating tails is common mode
* native, because the tails float up to within a threshold of vdd, where an nfet_01v8 or lvt tie
* with its gate at vdd no longer conducts. least size.
xtie tp tie tn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* squelch lifts, the tails taken up to the summing nodes, which the loads hold at vdd in squelch.
* the quad switches then carry no recharge current, and only their capacitance mismatch is left.
xliftp outp tie tp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xliftn outn tie tn vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends donvec_quad

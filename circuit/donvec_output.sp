.subckt donvec_output outp outn vbf op on vdd vss

* loads, about 850 ohm typical, 940 ohm at ss -40 c with res high
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=6.2
xrln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=6.2

* shaping capacitors, with the loads, quad drains and followers a pole at 1.7 x 250 mhz at tt
xcsp outp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=10.5
xcsn outn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=10.5

* source followers
* l=1 runs them near the zero-tc point, so vgs is almost the same at ss -40 c and ff 85 c.
* w=96 puts op 55 to 85 mv above w=48, more than the 20 to 30 mv that the 24 sinks below take from the 0.35 v floor.
xfp vdd outp op vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xfn vdd outn on vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22

* sinks, 24 x 14 ua at ss 1.62 v (27 ua at ff 1.98 v)
* 0.34 ma plus 0.175 ma in the 2 kohm load at 0.35 v carries 1.2 x 1 pf x 0.4 v/ns, the steepest fall after a symbol edge
xsp op vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24
xsn on vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=24

.ends donvec_output

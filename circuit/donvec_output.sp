.subckt donvec_output outp outn vbf op on vdd vss

* loads, about 850 ohm typical, 940 ohm at ss -40 c with res high
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=6.2
xrln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=6.2

* shaping capacitors, with the loads a pole near 1.75 x 250 mhz
xcsp outp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcsn outn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* source followers
* l=1 runs them near the zero-tc point, so vgs is almost the same at ss -40 c and ff 85 c.
* the output then stays inside 0.35 to 0.9 v although it follows vdd.
xfp vdd outp op vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xfn vdd outn on vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* sinks, 16 x 20 ua, about 3 x the current 1 pf needs on the steepest falling edge
xsp op vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xsn on vbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16

.ends donvec_output

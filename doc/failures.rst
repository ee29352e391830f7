Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from
ngspice, on the schematic unless a note says that donvec_dac was extracted
from its layout.

Quad tail below the unit headroom
---------------------------------

With nfet_01v8 switches in the quads, even at w = 16 um, the tail fell to
0.49 V at the LO crossing at ss, 1.62 V, -40 C with 13 units (130 uA in each
switch). Both gates then sit at vdd - 0.25 V and the threshold with body
effect leaves too little. The switches are nfet_01v8_lvt, w = 12 um, which
keeps the crossing tail at 0.585 V in the quad block simulation.

Cascode bias kicked the unit gate line
--------------------------------------

A first bias took ``vbc`` from a resistor tap in the reference branch. Charge
that steering pushed into ``vbc`` then reached ``vbn`` through the shared
branch, and a 5-unit group moved the unit current by -0.38 % at 10 ns,
against 0.2 %. ``vbc`` now has its own 10 uA branch, and the same step moves
the unit current by at most 0.05 % at 10 ns over the four corners.

Bias rested at zero current after power-up
------------------------------------------

With the gate of the copy cascode at ``vbc``, the bias had a second
operating point with no current, because ``vbc`` is itself made from the
mirrored copy. The copy cascode's gate is now taken from the ``iref`` pin,
which the bench current lifts at once, and a supply ramp from 0 V starts the
bias at tt and at ss, -40 C.

Half-size copy into the PMOS mirror read low
--------------------------------------------

A half-size NMOS copy of the unit feeding the PMOS mirror gave 7 % less than
half the unit current, from its different drain voltage and edge effects.
The copy is now a full unit replica.

Steering group briefly without a path
-------------------------------------

When a group moves from a tail to the dump, the dump line comes from a set
flip-flop (``dfstp``) whose output rises later than the reset flip-flop's
output falls. For up to 160 ps at tt and 270 ps at ss, -40 C, all three lines
of the group are low and its units have no path. Stronger set flip-flops made
it worse. This is open. The whole-circuit sweep, which starts from reset and
includes these transitions, shows a settling error of 0.015 deg at 10 ns at
typical, so the kick that these gaps leave on the bias lines has decayed by
then. Drivers with a shifted crossing point in front of the switches are the
fix if a later corner needs one.

With the arrays drawn, each steering line carries 9.5 to 46.8 fF of extracted
wiring, and the dump line of a group takes about 1.1 ns from the start of
its rise to 1.2 V at ss, -40 C, 1.62 V. No line of the group is above half the supply for up to
1.12 ns at sf, 1.10 ns at ss with res low and 0.47 ns at fs, 85 C. These
figures come from the sweep deck of ``make crossings`` rerun by hand with the
24 steering lines saved, at five crossings, on commit 4d57f01; that deck was
not kept. The settling row still holds at 0.048 deg or less, so the gap
stays open in ``signoff/pending``.

The set flip-flops have since been replaced (see Set flip-flops too slow for
the steering budget), and the benches now simulate the routed logic, whose
port buffers (``buf_12``) drive every line. With it the gap is 0.15 ns below
half the supply and 0.23 ns below 1.25 V, the gate level at which a switch
carries its unit at 1.62 V, at ss, 1.62 V, -40 C. These come from the sweep
deck of ``signoff sim`` at that corner on the circuit of commit 05016a6,
rerun with the 24 steering lines saved (sampled every 50 ps or less, deck
not kept). The sf crossing was not rerun with the routed logic.

Thin fundamental at the low resistor corner
-------------------------------------------

The fundamental at the 45 deg code is 376 mVpp at ss, 1.62 V, -40 C with
res_high_po at its high corner, but 308 mVpp at ss, 1.62 V, 85 C with res
and cap low, 3 % above the 300 mVpp limit. The sheet resistance of
res_high_po spans 277 to 370 ohm/sq between its corners, the unit current
follows the bench reference and not the resistor, and the follower gain at
250 MHz falls to 0.67 there. Three changes were tried on the output stage,
with the static levels at op against the 0.35 to 0.9 V window as the
bound. They were decks of donvec_output alone, driven by static currents
and AC at seven corners and crossings, on the circuit of commit 760aa67.
No command, deck or run folder of them was kept, so the figures of the
three attempts below have no recorded run:

1. A follower of twice the width, or an lvt follower, for more gain (0.67
   to 0.73 at 250 MHz at the worst crossing). The level at op rises by 60
   to 140 mV with it, which puts ff, 1.98 V above 0.9 V.
2. More unit current or longer loads (up to 20 % more swing). At ss,
   1.62 V, -40 C with res high the lowest level at op falls to 0.29 V.
3. A follower sink reference fed from vdd through res_high_po, which draws
   more sink current at high supply and low resistance and so narrows the
   spread of the levels by 40 mV, together with a smaller shaping capacitor.
   Within 4.5 mW at typical this gains at most 3 % at the worst crossing.

None reaches the 375 mVpp that would leave 25 % over the limit. The sink
reference of the third change was kept for the output window (next note),
without the smaller capacitor, and the fundamental there is 308 mVpp in the
sign-off run on commit 4d57f01. The crossing is kept as row
``fundamental_45_res_low`` of ``signoff/donvec.toml``, which holds it to the
specification's 300 mVpp. A unit current that tracks res_high_po, or a wider
output window, would be needed for more.

A follower of larger W/L, 64/0.5 um, was later taken for another reason,
the fall after a symbol edge (see Follower sinks short of the fall after a
symbol edge), together with 24 sinks a side. With it the fundamental at
this crossing is 348 mVpp and 402 mVpp at ss, 1.62 V, -40 C (``signoff sim
signoff/donvec.toml phase --corner ss_n40C_1v62,ss_085C_1v62_rlow`` on
commit b9fc5bb), and the top of the output rises to 0.966 V at ff, 85 C,
1.98 V, as the first attempt found.

With the core's schematic free of estimated wire loads (commit e378be2)
the figure was 351.2 mVpp (``signoff sim signoff/donvec.toml phase
--corner ss_085C_1v62_rlow --at code=2``). The followers are now
nfet_01v8 of 48/0.5 um with each body tied to its source, in a p-well of
its own over a deep n-well at vdd. Without the body effect the same
command reads 400.5 mVpp on commit 375865b, and the follower sits 60 to
90 mV higher, which also lifts the floor of the output window (see the
design review, Body-tied followers and the output window). A body-tied
follower of 32/0.5 um read 377.8 mVpp at that crossing, too little margin
for the wiring that the drawn core adds to the summing nodes, and one of
64/0.5 um read 412.9 mVpp (the same command on commit 375865b with only
the followers changed). The wider follower also sat about 50 mV higher at
ff, 85 C, 1.98 V in a deck of the core alone holding code 2, which was not
kept, and so 48/0.5 um was taken.

Output level at both ends of the window
---------------------------------------

With the follower sinks copied from the bias mirror at a fixed 20 uA a
device, the level at op followed vdd almost one for one. Bench ``output``
with 18 units held on one side read 0.3495 V at fs, 85 C, 1.62 V and at
ff, 85 C, 1.62 V with res high, and 0.896 V at ff, -40 C, 1.98 V, so both
ends of the 0.35 to 0.9 V window were used up (``make crossings``, schematic
donvec_dac). The sink reference is now fed from vdd through res_high_po. The
sinks draw 14 uA a device at ss, 1.62 V and up to 27 uA at ff, 1.98 V with
res low, which lowers the top level by about 13 mV and raises the bottom by
about 20 mV. The settled whole-circuit levels, with donvec_dac extracted,
are now 0.365 to 0.883 V over the corners and crossings.

Steering lines coupled onto the unit bias
-----------------------------------------

In the first drawing of donvec_dac the steering lines ran next to the bias
tracks, and each steering net coupled 9 fF onto ``vbn``. A vdd track now
runs between the steering lines and the tails and bias lines in every row,
which cuts that coupling to about 2 fF.

DC readings taken across the LO edge
------------------------------------

The DC benches averaged each reading over 4 ns that ended exactly on the
next LO edge. The edge's ramp starts 62 ps earlier, so the last samples
already moved toward the other polarity. A known-answer record read
0.1308 deg where 0.1199 deg was right. Each window now ends 1 ns before the
edge.

Set flip-flops too slow for the steering budget
-----------------------------------------------

The first routed flow of the logic, with the set flip-flops on the dump
lines and the flow's clock tree, missed the 1.5 ns clock-to-steering budget
by 0.83 ns at ss_n40C_1v60. ``dfstp_4`` alone takes about 1.6 ns from clock
to output there, and the tree adds two buffers, about 0.55 ns. Set
flip-flops are now excluded in both the synthesis of the transistor netlist
and the flow, so each dump line comes from a reset flip-flop that holds its
inverse and one inverter. The 24 flip-flops take ``clk`` straight from its
port, with no tree. The routed logic then meets the budget with 0.21 ns of
setup slack and 0.33 ns of hold slack. The benches now simulate that routed
netlist, port buffers included, and the whole-circuit sweep at ss, 1.62 V,
-40 C reads a settling error of 0.035 deg and a phase error of 0.195 deg.

Model fitted from a single quad
-------------------------------

The first fit of the model took the quad's lag against the unit count from
slices with one quad at the outputs. The lag rose by 9.1 ps from 5 to 13
units there, and the model moved code 0 by -0.221 deg and code 2 by
+0.236 deg where the transistors moved them by -0.023 and +0.140 deg, a
0.198 deg disagreement at typical. Two things were missing. The second
quad's drain capacitance at the shared outputs adds about 1.2 deg of common
lag, and most of the rise with the unit count follows the output swing,
which a code of the whole circuit holds near 13 units whatever the split
between I and Q. Every slice of bench ``quad`` now carries both quads and
both arrays, one more slice puts 9 units on each quad as code 2 does, and
the model adds a lag of 0.56 ps for each unit of output swing. The
disagreement at typical is then 0.135 deg.

Model with a lag-dependent capacitance
--------------------------------------

The model first wrote the all-pass delay as ``lag / 2 x ddt(V)``, a
capacitance that follows the steering. OpenVAF turns that into an implicit
equation, and with 48 model instances ngspice ran for more than 14 minutes
without KLU and stopped on a time step too small with it. The lag now sits
in the conductance of the all-pass node, with a fixed 1 pF, and 48
instances run in under 3 s.

CI time with the routed logic
-----------------------------

Once the benches simulated the routed logic in place of the synthesised
netlist, a whole-circuit sweep took twice the CPU time, 312 s against 150 s
for its first 130 ns at typical, run alone. The routed netlist has a
``buf_12`` port buffer on every steering line and delay buffers on the
inputs, which the flow sizes for the 1.5 ns clock-to-steering budget. CI on
commit 05016a6 then took 2830 s on 8 cores, and 2717 s on 3334ba0, against the 30 minutes sought,
with ten sweeps, 31 DC test-mode runs, bench ``model`` and its fault each
carrying a sweep. Folding the cells' parallel fingers, a 100 ps step cap,
a shorter lead into the sweep, DC states with slow edges and a looser
truncation error, model slices in their own runs and a quad fault that
reruns only bench ``quad`` brought CI on commit d8c7794 to 1112 s and
92.9 CPU minutes on 8 cores, within the 100 CPU minutes allowed. The 80
sought are not reached, and this stays open in ``signoff/pending``.

Follower sinks short of the fall after a symbol edge
----------------------------------------------------

The 16 follower sinks of each side draw 14 uA each at ss, 1.62 V, not the
20 uA that their sizing assumed. With the 2 kohm load at the lowest level
they carried 0.40 mA, while ``op`` fell at 0.40 V/ns after a symbol edge in
the crossings of commit 4d57f01 (logic as Yosys synthesised it) and
1.2 x 1 pF at that slope needs 0.48 mA. The routed logic hid the shortfall
rather than curing it: on commit b031ca1 the fall at fs, 1.62 V, -40 C is
0.239 V/ns (``signoff sim signoff/crossed/donvec_crossed.toml sweep
--corner fs_n40C_1v62``). Each side now has 24 sinks. More sink current
alone lowers the output by 20 to 40 mV, and bench ``output`` with 18 units
held on one side then read about 0.33 V at ss, 1.62 V, -40 C (sink count
changed by hand on commit b031ca1, runs not kept). The followers are
therefore 64/0.5 um in place of 48/1 um, which lifts the level by 55 to
130 mV (next note).

Long followers made the quad lag follow the output swing
--------------------------------------------------------

The first fix of the sinks doubled the followers to 96/1 um for the same
lift. Their gate capacitance, bootstrapped by a gain that moves with the
output level, then added a lag at the quad output that grew with the output
swing. The model's swing term rose from 0.56 to 0.89 ps a unit, and the
fitted lag spread at typical from 0.853 to 1.040 deg against the 1.0 deg of
row ``model_lag_spread`` (``signoff sim signoff/donvec.toml model --corner
tt_027C_1v80`` on commit 4f251cf). Followers of 64/0.5 um give the same
level with a third of the gate area. With them the swing term is 0.38 ps a
unit and the lag spread 0.784 deg (same command on commit b9fc5bb). The
shaping capacitors are 13 x 12.5 um, which keeps the pole at 1.74 x f_LO at
typical.

Main job stopped under dash
---------------------------

``make phase`` converted ``CODE`` with the shell's base notation
``$((2#0010))``. make runs its recipes with /bin/sh, which is dash on a fresh
machine and does not know that notation, so the phase bench ran with an
empty code and ngspice failed. The Makefile now converts the code with
Python and stops on a code that is not four binary digits, and ``.ci/run``
runs ``make phase`` before the tests.

Cut-off runs read as complete
-----------------------------

ngspice exits 0 after "Timestep too small" or an aborted analysis, and
``wrdata`` writes the part that was simulated. The benches ``model`` and
``model_yield`` took the last sample as the end of the run, so a fit could
come from half a run. Every simulation of those benches and of bench
``quad`` is now failed on an abort line in its log, on a table whose last
point falls short of the deck's end time, and on a DC sweep that stops
before its last point, with known-answer tests for each case.

Model off in absolute phase
---------------------------

Judged on absolute phase, the model was 0.13 to 0.37 deg off the
transistors at typical (0.37 deg at code 13 in ``signoff sim
signoff/donvec.toml model --corner tt_027C_1v80`` on commit b031ca1, and up
to 0.60 deg in the CI run of that commit), and 2 to 4 % high in amplitude.
Three causes were found in turn. The followers were fitted small-signal at
one idle level from bench ``output``, with no quads attached, while their
phase at 250 MHz moves with the output level (-17.36 deg at 5 units, -17.75
deg with both quads). The negative tails of the extracted arrays lag 0.80 ps
more than the positive ones. The extra lag and gain of a loaded output
followed the units that the loads carry rather than the output swing. The
three attempts gave 0.262, 0.125 and 0.077 deg. The follower, the negative
tail and the load terms are now fitted from slices of the whole analog path
on the same netlist, and the row reads 0.080 deg on the circuit of commit
6428d6b.

Netlist expansion dominated the model benches
---------------------------------------------

The quad and model benches ran all their slices in one deck, and ngspice's
subcircuit expansion grows faster than the number of devices in a deck. One
deck of seven slices spent 117 s expanding and 34 s parsing against 29 s
of analysis, while one slice alone takes 4.3 s. Each slice now runs in its
own ngspice, and the tables are merged on the union of their time points.

Sweep accuracy above a 100 ps step
----------------------------------

The sweep's step cap is the largest share of its time points, so a longer
cap was tried. At typical the largest phase error rose from 0.19 deg with
a 50 or 100 ps cap to 0.26 deg with 125 ps and 0.31 deg with 150 ps, and the
settling figure from 0.03 to 0.08 to 0.11 deg (``signoff sim`` on commit
0b5b90c). About 0.04 deg of the change at 125 ps comes from the DFT's
trapezoid rule on the sparser samples. The cap is 100 ps at both LO
frequencies.

Slow steering lines without port buffers
----------------------------------------

To cut the cost of the logic in every bench, the flow was run with
``DONT_BUFFER_PORTS`` and sizing only, which left the dfrtp_2 flops and
inv_2 dump inverters to drive the 67 fF lines. The flow met its timing
(setup slack 0.114 ns), but the lines' edges slowed so that in a move from
one tail to the other both switches were off for up to 0.85 ns at ss,
-40 C (0.89 ns at sf, -40 C) against 0.19 ns before, and the recharge of
each unit's common node pulled ``on`` down to 0.345 V two nanoseconds
after the edge, under the 0.35 V of row ``output_level`` (``signoff sim``
sweep and bench ``gap`` on commit 6428d6b). A dump inverter of four times
the drive shortened the gap only to 0.74 ns and left the output at 0.346 V.
The port buffers are kept. The netlist writer instead folds the identical
parallel fingers of every kit cell into one device, so a ``buf_12`` costs
6 devices in the benches rather than 32. With the buffers the gap is
0.19 ns at ss and sf, -40 C (bench ``gap`` on the circuit of commit
d8c7794), and row ``output_level`` reads 0.393 V at ss, -40 C in the CI run
of that commit.

Mode and squelch inputs left out of timing
------------------------------------------

The first cut of the mode and squelch logic (commit 0844946) gave
``mode[1:0]`` and ``squelch`` no input delay, so OpenSTA reported all three
as inputs without ``set_input_delay`` and the tie flip-flop's D pin as an
unconstrained endpoint, and the flow's slack covered none of their paths.
They are now among the data inputs of the constraints. The slowest of
their paths, from ``mode`` to a steering flip-flop, has 1.65 ns of setup
slack at ss, -40 C, 1.60 V, and the routed figures are unchanged (162
cells, 0.186 ns setup and 0.333 ns hold slack, ``make logic`` on commit
0a6d4d9).

Squelch tie without gate drive
------------------------------

In squelch the dumped tails float up to within a threshold of vdd, because
the quad switch whose LO gate is high keeps charging them. A tie switch from
``tp`` to ``tn`` whose gate is at vdd is then nearly off. With a tie of
nfet_01v8 at w = 0.42 um, l = 0.15 um (the first cut), the tails of a quad
still ended 0.19 V apart 100 ns after the edge, and bench ``squelch`` read
61.25 dB at ss, 1.62 V, -40 C, no better than 61.29 dB with no tie. A width
of 4 um gave 60.71 dB, and nfet_01v8_lvt gave 61.26 dB at 0.42 um and
61.48 dB at 4 um. These runs are the deck of commit 0fed4aa on the schematic
quads, with only the tie replaced and no mismatch. The tie is a native
nfet_03v3_nvt of the least size (w = 0.42 um, l = 0.5 um), which holds the
two tails within 0.2 mV of each other and reads 141 to 145 dB at the five
corners without mismatch (``signoff sim`` squelch on commit 0fed4aa).

Squelch residue from quad switch mismatch
-----------------------------------------

With the native tie, 30 mismatch seeds at ss, 1.62 V, -40 C read 84.2 dB
at worst (seed 6) and 93.5 dB on average, which meets the 80 dB row but
not the 100 dB goal (``signoff sim`` squelch on commit 0fed4aa). The tied
tails rest near 1.09 V, where the quad switch whose gate is high still
conducts, so the mismatch of the quad switches lets the LO through. A tie
of 4 um moved seed 6 only from 84.22 to 84.73 dB. A native switch of the
same size from ``tp`` to ``outp`` and another from ``tn`` to ``outn``, both
gated by ``tie``, lifts the tails to within 0.07 V of vdd, where the
quad switches carry no recharge current, and gave 123.1, 125.6 and
124.0 dB for seeds 6, 1 and 3 (deck of commit 0fed4aa with the two
switches added). These lifts are now part of each quad. Over the 30 seeds
the worst is then 108.3 dB (seed 16) and every corner without mismatch
reads 135 to 146 dB (``signoff sim`` squelch on commit 6ea6f6e). What is
left is the LO feedthrough through the quad switches' mismatched
capacitance, which lifting the tails does not remove (see the review of
the squelch lifts in the design review).

Planted tie fault that the lifts hide
-------------------------------------

The first planted fault of the squelch wired each quad's tie switch from
``tp`` back to ``tp``. With the tie alone it took the attenuation to 58.9
to 62.0 dB at the five corners (commit 512313e). Once the lifts hold each
tail at its summing node, the tails rest alike without the tie, and the
same slip read 109.8 to 144.4 dB, over the 80 dB row at every corner
(``signoff sim`` squelch on a patched copy of commit 6ea6f6e). It no
longer guards anything, so the planted fault of the squelch circuit is
now the three squelch switches entered as nfet_01v8, which reads 58.9 to
62.2 dB at the five corners on the same commit.

Gap bench inside the decoder's setup time
-----------------------------------------

Bench ``gap`` clocks the logic every 8 ns and set each symbol 2 ns before
the edge that takes it. With the mode decoder in front of the flip-flops
that is less than the input path, which the flow times at about 3.3 ns at
ss_n40C_1v60 against the interface's 15 ns. ``make gap`` on commit
50fff80 then read a group of one unit with no line high for 2.93 ns at
sf, 1.62 V, -40 C and 0.38 ns at ss, 1.62 V, -40 C, because the flip-flops
caught the decoder mid-change. No bench of the sign-off was affected, since
each changes its inputs 5 ns after the falling edge of a 20 ns or 40 ns
clock. The bench now sets each symbol 2 ns after a rising edge, 6 ns before
the next, and also judges the first edge out of reset. It then reads
0.183 ns below 1.25 V at ss and 0.189 ns at sf, -40 C, 1.62 V (``make gap``
on the same circuit), against 0.185 and 0.190 ns before the modes.

Quads below the arrays over the tail budget
-------------------------------------------

The first core placed each quad below the arrays' bottom corner, fed by its
tail risers carried straight down past the dummy row (commit 2e331ea). Each
tail then needed 21 to 24 um more met1, and the extracted wiring that the
quad and its route added was 6.19 fF on ip, 6.47 fF on in, 6.29 fF on qp and
6.56 fF on qn, against the 5 fF that the schematic had estimated. The total
tail capacitance at typical was 68.14, 65.00, 68.21 and 64.42 fF, 0.8 to 1.1
fF over the schematic's. Most of the extra was the riser's fringe to the
substrate. The quads now stand beside the dummy row, outside the dump and
vss risers, and each tail steps onto its quad under the lowest bias riser.
The added wiring is then 4.58 to 4.95 fF and every tail is under the
schematic's total (66.53, 63.39, 66.60 and 62.81 fF, commit 6c6c743). The
total is the capacitance that an AC source at 10 MHz sees on the tail at
0.75 V with the tt models, every unit steered to the dump, the p LO lines at
1.8 V, the n lines at 1.3 V and the tie low, on the extracted core without
the output stage, from decks that were not kept.

Drain straps beside the tail straps
-----------------------------------

With a met1 strap on every source and drain column of a quad row, each tail
strap had a drain strap 0.21 um away on both sides, and the quad alone added
5.05 fF of extracted wiring to each tail (working copy before commit
0e22bf7, quad alone, not kept). The drains now stay on li with met1 only
under the vias to their met2 bars, which leaves 4.12 fF, and 3.98 fF once
the lo lines left the tails' path (commit 2e331ea).

Tails of a quad 5 % apart
-------------------------

The arrays' own wiring gives ip 31.9 fF and in 28.5 fF (qp 31.9 fF, qn
27.8 fF), because the ip riser runs beside the wide dump riser and its met2
track lies nearer the dump track. The quads add matched wiring (3.982 fF on
tp and 3.985 fF on tn, quad alone) and equal junctions, so the totals are
66.53 and 63.39 fF on ip and in (4.8 %) and 66.60 and 62.81 fF on qp and qn
(5.9 %) on commit 6c6c743, against 2 %. Evening them out would take about
3 fF more on in and qn, which would put those two over their own budget.
This is open.

Output stage followers on the other side's riser
------------------------------------------------

The first drawing of donvec_output placed the ``op`` riser by a position
taken with the wrong sign, so the follower driven by ``outp`` fed the
``on`` riser and the ``on`` sinks, and the other follower the reverse.
LVS of the cell alone against its schematic (``signoff run --only
drc,lvs`` on a scratch configuration, before commit b1af25b) reported both
followers wired differently. The risers now sit at the mirrored positions
of their own followers' source buses, and LVS matches.

Well diodes that the layout does not extract
--------------------------------------------

The body-tied followers entered each p-well to deep n-well junction as a
sky130_fd_pr__model__parasitic__diode_pw2dn device (commit 71f37d0). Magic's
sky130A extraction has no device for that junction (its only deep n-well
diode is the photodiode's ps2dn), so LVS of the drawn cell alone (``signoff
run --only drc,lvs`` on a scratch configuration, layout of commit 2d10264)
found 0 such diodes in the layout against 2 in the schematic. The diodes are
out of the schematic. Magic enters the junction only as a linear capacitance
of 0.12 fF/um2 over the p-well, which the kit's model exceeds about fourfold
with its bias dependence and sidewall, so the junction's capacitance has to
be added as an estimate where the benches take one.

LO feedthrough of the drawn quads in squelch
--------------------------------------------

With the drawn core of commit 652519d, bench squelch read 67.5 dB at
tt_027C_1v80 (extracted, 189 uVpp of residue) against 135 dB on the
schematic, with almost no spread over the seeds. Row T's gates came down to
the lo lines outside the rows and the lo lines ran under the quad only, so
lop lay along the right-hand half of the rows (tp, row T's outn drains) and
lon along the left. The extracted lop minus lon coupling was 195 aF more on
outp than on outn and 870 aF more on ip than on in. Every shape of the quad
that couples an lo line to a tail or a summing node now has its image under
a half turn about the quad's centre, which keeps lop and lon and swaps tp
with tn and outp with outn.

Quad LO rings around the whole quad
-----------------------------------

The first symmetric drawing (commit f6a2971) contacted the gates at the
rows' outer ends and closed the lo lines as rings around the whole quad,
lop on met3 and lon on met4, with an image of each tail lead below row B.
The extracted core then read 91.8 dB at tt_027C_1v80 (bench squelch, 11.5
uVpp), with the lop minus lon coupling 12 aF apart on the summing nodes and
20 aF apart on the tails. The gate contacts at the quad's top corners lie
beside the ip riser and its step, which in does not see in the same way,
and the tails gained 0.28 to 0.32 fF of wiring. The gates are now
contacted between the rows, so the rings close around the native strip
only and no lo shape lies near the tail leads.

Quad drain lines leaving past one LO contact
--------------------------------------------

With the rings between the rows, drain lines that left to the right only
passed lop's contact on the way out of row T and lon's on the way out of
row B. The summing nodes' lop minus lon couplings were then 212 aF apart
(quad alone, scratch extraction before commit 31ee994). Each drain line now
runs to both edges of the quad, past the other lo line's contact on the
left, which left 1 aF. Lo feeds on met2 that entered at the lower left
beside outp's line put 31 aF back on the extracted core, and a tie line
that started at the lop ring 16 aF. The feeds are now on the rings' own
layers, one over the other at the tie line's height, and the tie line runs
to both edges (0.4 aF, core of commit 31ee994).

Kit well diode under the followers
----------------------------------

The first cut of the body-tied followers carried the junction of each
isolated p-well to the deep n-well as the kit's
``sky130_fd_pr__model__parasitic__diode_pw2dn`` (area 130 um2, perimeter
46 um). Its model gives a series resistance of 900e-12 ohm per unit area,
so ngspice adds an internal node behind a conductance of about 1e11 S.
Bench ``squelch`` at typical then took 106 s and 4,007 time points
against 5.4 s and 1,748 without the diode, and read 92.9 dB where the
symmetric circuit has no residue at all, and bench ``core`` read phase
errors of 0.14 to 0.30 deg against 0.10 deg without it (``signoff sim``
on commit a91613a and on the same circuit without the diode). The
diode is left out of the schematic. Its capacitance, about 50 fF from
``op`` to vdd, moved the 45 deg fundamental by -0.35 % when it was added
as a fixed capacitor in the deck of the core alone, and it is left to
the extraction of the drawn output stage.

Squelch residue under the written digits
----------------------------------------

With the body-tied followers and no mismatch, ``op`` and ``on`` in
squelch agree to better than the 11 digits that ``wrdata`` writes, so
bench ``squelch`` read a residue of exactly zero at typical and its post
script stopped on it (``signoff sim signoff/donvec.toml squelch --corner
tt_027C_1v80 --samples 0`` on commit 375865b without the fix). The deck
now sets ``numdgt`` to 16, and the same run reads 260.5 dB, which is the
numerical floor of a symmetric circuit. The mismatch run is the figure
that measures the squelch, and its 30 seeds at ss, 1.62 V, -40 C read
113.1 dB at worst (seed 16, ``signoff sim signoff/donvec.toml squelch
--corner ss_n40C_1v62 --samples 30`` on commit 375865b).

Model's shaping capacitor against the quad lag
----------------------------------------------

Once the core's schematic lost its estimated wire loads (commit e378be2),
benches ``quad`` and ``model`` stopped at typical on "the quad at 5 units
leads the model's load and switching with no lag at all", with the
original output stage as with the body-tied one. The model's shaping
capacitor comes from the 3 dB corner of bench ``output`` (466.7 MHz on
commit e378be2), whose phase at 250 MHz, 28.18 deg, exceeded the whole lag
of the quad output in the 5-unit slice, 28.09 deg. The fit now reads the
corner from a second AC analysis with no quad current, the level of the
empty slice. At typical this leaves 0.002 ps of quad lag at 5 units, and
the rows read 0.031 deg of model agreement and 0.871 deg of lag spread
(``signoff sim signoff/donvec.toml quad model --corner tt_027C_1v80`` on
commit 375865b with the fix). That is no cure. At 6 of the 10 crossings
(``make crossings`` on the same circuit) the fit still stops, and the AC
phase at 250 MHz with and without quad current differs by only 0.08 deg,
so the level of the summing node is not the cause. At ss, -40 C, 1.62 V
with res and cap low the 5-unit slice lags the LO by 19.21 deg, the corner
gives 20.37 deg and the AC phase at 250 MHz 21.98 deg, so the switching
quad loads the summing node less than the idle output stage of bench
``output`` does.

The fit now takes the capacitance down from that static reading, by
bisection, until the shortest lag that the model can form is 4 ps, and
keeps the static reading where every lag is already longer. The shortest
lag is the 5-unit lag with every negative term added: the load lag with
all 26 units carried, the I/Q skew and the negative tails' own lag.
Known-answer tests in ``tests/test_model.py`` build a quad from the model's
own equations with 30 fF less on its node than the static reading gives,
and check that the fit finds that lag with the lag spread kept.

The first cut of this fit held the 5-unit lag alone at 2 ps. In the CI run
of commit 147d578 the second mismatch sample of bench ``model_yield`` at
ss, 1.62 V, -40 C then fitted a load lag of -0.125 ps a unit and a skew of
-0.112 ps, so the Q quad's lag at code 0 came to about 0.3 ps. The model's
all-pass holds that lag as a conductance of 1 pF over the lag, and ngspice
stopped on a time step too small. The same fit with the composite rule
gives 7.36 ps at 5 units for that sample (the CI run's own quad and
output folders, refitted with the rule of commit 854afda), and the three
samples' model runs complete (CI of commit 7ee712e).

Core configuration with the bias as a cell
------------------------------------------

The first ``signoff/donvec_core.toml`` listed donvec_bias beside the core,
and its row failed in the CI run of commit 854afda with "donvec_bias has
no layout yet", since an analog configuration judges a row on drawn cells
only. The bias is the bench's reference there, not the cell under test, so
bench ``core`` now includes its schematic and the configuration lists the
core alone. The same row read 0.234 deg at typical before and after.
In the CI run of commit 147d578 the shaping-capacitor fault also failed
to apply, because its context still held the output schematic's comment
from before the body-tied followers. It was rebuilt on the present file,
and the faults check of the later CI runs applied and caught it.

Quadrature generator: slow LO edges from the latches
----------------------------------------------------

The first forward path (commit 9ed6448) had latches of 80 uA with a 0.34 V
swing and line drivers with an 8 um input pair at 0.6 mA. With the lines
loaded by both quads and 14 fF of wiring, the 10-90 % edges at the quads'
gates were 185 ps at tt_027C_1v80, against 150 ps. Driven from ideal
20 ps steps, the same driver gives 71 to 78 ps over the three corners, so
the line's own RC was not the cause. The driver's input pair needs most of
the latch's swing to steer its current, and it crossed that window on the
latch's slow RC rise. With 120 uA latches, a 16 um input pair loaded the
latch more and gave 183 ps at ff_085C_1v98, and a 5 um pair no longer
steered fully (0.37 V line swing at ff_085C_1v98). The latches now run 140 uA with a swing near
0.5 V at typical, which gives 126 to 129 ps at the three corners
(commit 47c10cd, schematic). These figures come from a design bench of the
forward path with both quads as its load and the quads' tails fed from the bench.

Quadrature generator: headroom at ss, 1.62 V, -40 C
---------------------------------------------------

The first cut had every pair nfet_01v8 but the trim pair, which was
nfet_01v8_lvt with its gates at vtn = vdd / 2. With those device types and
the faster latches above, at ss_n40C_1v62 the trim tail sat at 0.10 V, the
latches' tails fell to 0.11 V, and the restoring stage drove its low level
to 0.72 V, only about 0.25 V above its source with its gate at 1.55 V, so
its switching device went into triode and the clock edges had a knee
halfway. The trim
pair is now native (nfet_03v3_nvt, its tail at 0.72 V at the same corner),
the restoring stage and every latch pair are nfet_01v8_lvt, and the level
shift above the clock loads is 0.22 V. The latch tail then stays at 0.25 V
or above, and the divider divides at 800 MHz input at ss_n40C_1v62.

Quadrature generator: line swing follows the load resistors
-----------------------------------------------------------

Every tail runs from iref_gen, so the line swing is the driver's current
times res_high_po. With 0.53 V peak to peak at tt_027C_1v80 (commit
9ed6448) the swing was 0.61 V at ss_n40C_1v62 and 0.43 V at ff_085C_1v98.
At ss the larger swing lowers the quads' LO crossing by about 55 mV, and
the quads keep only 52 mV of tail headroom there with an ideal 0.5 V LO.
The loads are now set for a settled swing of 0.475 V at typical, which
gives 0.53 V at ss_n40C_1v62 and 0.415 V at ff_085C_1v98. The spread
itself is open. A swing held against the resistor corner needs a replica
loop that sets the drivers' tails, and so a bias apart from iref_gen.

Large integrator inputs behind high detector loads
--------------------------------------------------

The loop's first integrator had input devices of 150 um2 (w = 30 um, l = 5
um) on detector loads of 50 kohm. Their gate capacitance of about 0.8 pF
sits behind the loads, so the second pole fell to about 3.6 MHz, below the
loop's crossover. The detector's offset in degrees grows with the square
root of the input area when the pole is held, so the inputs are now 20 um2
(w = 10 um, l = 2 um) on 25 kohm loads with 32 uA in the detector, and a
second RC section ahead of them (20 kohm) keeps the 500 MHz ripple at the
inputs to about 40 mV (drift bench of the loop alone, tt, schematic, on
commit 6ddd981).

Integrator mirror without headroom
----------------------------------

PMOS mirrors of pfet_01v8_lvt w = 4 um, l = 4 um need 0.92 V of source to
gate at 5 uA, which put the mirror node below the input pair's source. The
slope K came out about 30 times low. The mirrors are w = 16 um, l = 2 um
(0.62 V at typical, 0.81 V at ss, -40 C) with 0.15 V of source
degeneration.

Reset that pulled the trim reference
------------------------------------

In the first reset the detector outputs were shorted by a PMOS switch. The
switch left tens of millivolts across the integrator's inputs, so the OTA
drove its full current through the closed reset switch into the vtn divider
(75 kohm), and vtn sat 0.14 V low at release (commit 6ddd981, tt). Pulling
the mirror diodes to vdd instead stopped the current but took about 60 ns
to restart the OTA. The inputs are now shorted after the ripple filter, the
OTA keeps running, and the reset switches are lvt. With standard-threshold
switches of w = 2 um the hold error at ss, 1.62 V, -40 C was -22 mV, since
both switches see less than 0.85 V of gate drive there. With lvt switches
of w = 4 um it is -1.5 mV (commit e52918f, balance bench of the loop
alone).

Common-mode loop on the fold sources
------------------------------------

The fully differential integrator first took its common-mode correction on
the gates of the fold sources themselves (pfet_01v8, 16 um by 4 um, with a
diode of a quarter of their width). Their gate capacitance against the
diode's conductance put a pole near 2 MHz inside the common-mode loop, and
the outputs swung between 0.55 and 1.5 V with a period of 55 ns (lock
bench of the loop alone at typical, 20 deg/V, before commit 7125295). The
fold sources now have a fixed bias, and the common-mode loop steers two
small devices (pfet_01v8_lvt 1 um by 8 um, about 0.8 uA each) into the
fold nodes, with its pole above 30 MHz.

Common level that followed the larger output
--------------------------------------------

With common-mode pairs in weak inversion (nfet_01v8_lvt 4 um by 0.5 um)
the pairs were fully steered at 0.45 V differential, and the common level
rose until the lower output alone balanced the loop. At 20 deg/V the
common level reached 1.04 V at typical, vtp sat 10 mV below its fold node,
and the quadrature error crept from 0.3 to 0.06 deg over 250 ns (lock
bench of the loop alone, before commit 7125295). Each pair now has a tail
on each side and 100 kohm between their sources, which keeps it linear
over +/-0.27 V. With 0.4 V forced between the outputs the common level is
now 6 to 30 mV from vmid at the three corners (operating point of the loop
alone, before commit 7125295).

Narrow bias references
----------------------

The first bias sinks of the integrator were nfet_01v8 of w = 0.42 um on
iref_gen. At ss, 1.62 V, -40 C such a device carries 1.65 uA against 9 uA
for w = 2 um, so the fold sources came out 20 % weaker than the input pair
and the sinks, and both outputs fell to about 0.1 V (operating point of the
loop alone, before commit 7125295). The input tail and the bias reference
are now both w = 1 um, so that their ratio holds at every corner.

Integrator input without a ripple filter
----------------------------------------

With the detector loads driving the input pair directly, the 500 MHz ripple
at the inputs was larger than the pair's linear range. The ripple on vtp -
vtn reached 5 mV peak to peak, 0.54 deg of quadrature error at 100 deg/V,
and the integrator's offset grew with the lower mean transconductance: the
D0 spread over 30 seeds at ss, 1.62 V, -40 C was 0.268 deg (balance bench
of the loop alone, before commit 7125295). A 9 kohm and 50 fF differential
section ahead of the pair brings the ripple at 100 deg/V to 0.10 to 0.21
deg peak to peak (lock bench, commit a5ed179).

Input pair against the second pole
----------------------------------

An input pair of 40 um2 each behind a 20 kohm filter gave 69 deg of excess
phase at 20 MHz from the detector node to the outputs (AC of the loop
alone at typical, before commit 7125295), and 31 % overshoot at 100 deg/V.
At 20 um2 with a 9 kohm filter the overshoot at 100 deg/V is 14 to 18 %.
Larger input pairs did not lower the offset either: at 80 um2 the D0
spread over 30 seeds at ss, 1.62 V, -40 C was 0.250 deg against 0.234 deg
at 20 um2, within the spread of a 30-seed estimate.

Detector offset
---------------

With the integrator replaced by an ideal transconductor, the detector alone
gives a D0 spread of 0.18 deg over 30 seeds at ss, 1.62 V, -40 C. Upper
pairs of four times the area left it at 0.18 deg, loads of four times the
area gave 0.17 deg, and lower pairs of w = 2 um, l = 0.3 um raised it to
0.30 deg (balance bench of the loop alone, before commit 7125295). The
lower pairs therefore stay at the least size, and the detector is the
larger part of the loop's offset.

Generator bench at a coarse time step
-------------------------------------

Bench ``quadgen`` first ran with the 100 ps cap of bench ``sweep``. Between
the generator's edges the step then grew to the cap, the 10-90 % edges at
the quads' gates read 200 ps where 10 ps reads 124 ps, and D moved by
0.03 deg. The bench is capped at 20 ps, which reads the edges 1.6 ps long
and D within 0.001 deg of the 10 ps run (forward path of commit 47c10cd with
an ideal integrating loop, typical, schematic). A tran line with no cap of
its own is no cheaper: ngspice then caps the step at the print step.
On donvec_top_gen the same 100 ps cap read the largest phase error of the
sweep at typical as 0.183 deg, where 20 ps reads 0.275 deg and 50 ps 0.261
deg, so bench ``sweep_gen`` is capped at 50 ps (same forward path and loop).

Integrating capacitance for an assumed trim gain
------------------------------------------------

The loop's integrating capacitance was first set against an ideal trim of
20 to 100 deg/V, before the forward path was measured. The forward path's
trim reads 52 to 241 deg/V over the corners and the 400 to 800 MHz input
range (at vtp - vtn where D is zero), so the first closed loop at typical
already overshot by 15.9 % after the duty step (bench ``quadgen``, commit
8850ae3), and the steepest trim at ss, 1.62 V, -40 C and 800 MHz would
have passed the 20 % limit. The three capacitors were scaled by 2.4 in
area (commit 6a1789d), which gives 1.0 % at typical and 16.2 % at ss,
1.62 V, -40 C and 800 MHz, with lock in 92 to 170 ns.

Detector tails against the loop's offset
----------------------------------------

Detector tails of w = 16 um, l = 5 um in place of w = 3.2 um, l = 1 um left
the spread of the locked D over 30 seeds at ss, 1.62 V, -40 C at 0.236 deg
against 0.218 deg with the same seeds (bench ``quadgen`` on a copy of
commit d85641d), so the tails' current match is not what limits the
offset, and the tails were not enlarged for matching.

Loop offset by sensitivity
--------------------------

A one-sigma threshold step in series with each gate of the loop (a
one-sigma value step for each resistor), at nominal models on the loop's
balance bench with ideal lines at ss, 1.62 V, -40 C, root-sum-squares to
0.218 deg, the spread that 30 seeds gave. The integrator's input pair is 30 %
of the variance, the upper pairs 23 %, the lower pairs 18 % and the fold
sources 13 % (commit d85641d, schematic). A 30-seed spread is only known to
about 13 %, which is why earlier single-size trials looked like no change.

Two sizes then missed. Lower pairs of nfet_01v8_lvt at w = 1 um lowered
their own term but raised the upper pairs' from 0.040 to 0.067 deg a sigma,
so the lower pairs stay at the least nfet_01v8 size. An input pair of
w = 40 um, l = 2 um halved its term, but its gates lower the second pole
behind the ripple filter, so the overshoot at ss, -40 C and 800 MHz input
reached 48 % with D at 1.13 deg on bench ``quadgen`` (commit 251eb47,
schematic). The pair stays at w = 20 um, l = 1 um. The sizes of commit
46ba6a8 sum to 0.150 deg on the same balance bench, and the input pair is
then 55 % of it.

Line edges at ss, 1.62 V, 85 C
------------------------------

Row ``quadgen_edge`` holds every corner, not only ss, 1.62 V, -40 C where
the plan sets the edge budget. At ss, 1.62 V, 85 C the slowest 10-90 % edge
at the quads' gates reads 158.4 ps, and 151.0 ps there with res and cap low
(CI of commit 89c81ad), against 137.5 to 142.8 ps at the other corners.
The design benches of the forward path had run only at tt, ss -40 C and ff
85 C. Five changes were run at that corner (bench ``quadgen`` at 500 MHz,
schematic, on copies of commit 89c81ad):

.. list-table::
   :header-rows: 1

   * - Change
     - Edge at ss, 85 C (ps)
     - Generator at typical (mW)
   * - none
     - 158.4
     - 3.162
   * - driver loads 770 ohm, same current
     - 154.0
     - 3.162
   * - latch loads 3.0 kohm with 168 uA tails
     - 156.7
     - 3.274
   * - both of the above
     - 151.9
     - 3.274
   * - driver input pairs 12 um wide
     - 173.9
     - 3.170
   * - driver input pairs nfet_01v8_lvt
     - 155.1
     - 3.178

Lower driver loads gain only 4 ps, so the line's own RC is not most of the
edge. A wider driver pair loads the latch and slows the edge. The latch
with lower loads no longer steered the driver pair fully at the low
resistor corner, where its edge read 1.1 ns. None of the changes was
kept. With the loop of commit d85641d, to which the design went back (see
Integrator bias that started too slowly), the same corner reads 151.6 ps,
and the row stands in ``signoff/pending``.

Integrator bias that started too slowly
---------------------------------------

The sizes of commit 46ba6a8 (upper pairs w = 2 um, 32 uA detector tails on
12.5 kohm loads, fold sources 48/16 um, sinks 5/20 um, common-mode sources
2/16 um) took the mean + 3 sigma of D over 30 seeds at ss, 1.62 V, -40 C
from 0.755 to 0.639 deg, and every row of bench ``quadgen`` but the edge
row held in the CI run of commit 331538e. Bench ``quadgen_startup`` at ss, 1.62 V, -40 C read
a start-up of 0.908 us there, but D had stopped at -9.24 deg, the input's
own duty error, because the loop had not started. The 5 uA references
charge the enlarged fold-source and sink gates, about 6 pF on the fold
sources' line alone, so 2 us after the start of the ramp the sink bias had
risen only to 0.17 V and both outputs sat at 15 mV (the same deck saving
the integrator's nodes). At typical the same start-up took 1.86 us against
1.15 us before. The loop went back to the sizes of commit d85641d, and row
``quadgen_startup_locked`` now holds the value that D settles to within
1 deg, so a loop that has not started fails it.

Tap ends of the arrays' rows
----------------------------

Each unit of donvec_dac draws its part of the row's p+ tap and its psdm from
edge to edge, so the tap runs unbroken along the row; at the array's two
sides the tap ended where its psdm did, 10 places in each of donvec_dac and
donvec_core, against the kit's 0.125 um of rule psd.5a. The sign-off
command's DRC (the kit's KLayout deck and Magic's full rules) passed both
cells in the CI run of commit 2e1292f. donvec_dac closes each row with psdm
0.125 um past both ends, and ``tests/test_implants.py`` checks the implant
enclosure of every diffusion and tap in both cells.

vss strap under the shaping capacitors
--------------------------------------

Each half of donvec_output joined the vss rail at the cell's edge to the
loads' tap with a met1 strap 0.6 um wide that ran under the cap_mim_m3_1
shaping capacitor and out through both of its sides, so both capacitors
straddled met1 against the kit's rule capm.10. The sign-off command's DRC
(the kit's KLayout deck and Magic's full rules) has no such rule and passed
donvec_core in the CI run of commit f42e54c. The strap now runs on met2
under the capacitor's bottom plate, which is vss too, and drops to met1
between the capacitor and the outp riser, so the riser sees the same met1
below it as before. ``tests/test_capm.py`` checks every capm of the drawn
cells; it found both capacitors on commit f42e54c.

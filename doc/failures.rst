Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from
schematic simulation in ngspice.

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

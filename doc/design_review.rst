Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who
were given only the requirements and the plan. They worked concrete cases
through it at the worst corner and reported only faults that they could show.
The table keeps each finding with the fix taken into the plan and the test or
run that covers it now. Where the covering part is not built yet, the entry
says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss, 1.62 V, -40 C with a 0.8 V LO swing: at the LO crossing both quad
       gates sit at 1.22 V, so the tail falls to 0.44 to 0.51 V and the units
       leave saturation. The lost current depends on the tail current, which
       is code-dependent skew that the static DC test does not see.
     - high
     - LO swing of 0.5 V with its high level at vdd, so the crossing is at
       vdd - 0.25 V. nfet_01v8_lvt switches are the fallback.
     - Row ``tail_headroom`` (``sweep.tail_min_v`` at least 0.55 V at
       every corner). Bench ``quad`` prints the tail minimum at 5 to 13
       units. Rows ``phase_error_250m`` and ``function``.
   * - R2
     - Typical, code 0: a 260 uA step into about 815 ohm behind a 500 MHz
       pole gives 0.66 V/ns at the quad output. Sizing the follower sinks for
       that slope at the quad output draws 3.5 mA and 6.3 mW in all.
     - high
     - The slew rule is applied at ``op`` with the follower gain of about
       0.8 and counts the 2 kohm load's own pull-down. The shaping pole sits
       between 1.5 and 2 times f_LO, and the followers get 2.0 mA.
     - Rows ``power_tt`` and ``output_level``. On the sign-off run of
       commit 4d57f01 at ss, 1.62 V, -40 C, the steepest fall at op 5 ns or
       more after a symbol edge was 0.195 V/ns, which needs 0.23 mA into
       1 pF with the 1.2 margin against 0.40 mA from the sink and the
       2 kohm load. In the first nanoseconds after an edge it reached
       0.40 V/ns in the crossings of the same commit (D5 below).
   * - R3
     - With 70 fF on each tail and a 0.37 V dip at the crossing, the quad
       delay is about 100 ps at 13 units and 260 ps at 5, which spreads the
       codes by 2.0 to 2.7 deg against a 1.0 deg share.
     - medium
     - Dip at most 0.25 V (from R1) and at most 45 fF on a drawn tail, with
       the quads placed against the arrays. An equal keep-alive current in
       both tails of a quad is the fallback.
     - Bench ``quad`` prints the lag at 5, 9, 12 and 13 units. A drawn
       tail holds 52 to 57 fF in all, wiring, switch drains and quad
       sources together (see Drawn arrays), and 63 to 67 fF on the drawn
       core (see Drawn core), so the 45 fF budget is not met. Row
       ``model_lag_spread`` binds instead. Row ``phase_error_250m`` on the
       extracted core at every corner.
   * - R4
     - A reset that clears all 24 steering flops leaves every unit with no
       path. At the first edge the units release about 60 fC onto ``vbn``,
       so code 0 reads about 0.5 dB high.
     - medium
     - Reset sends every group to the dump through set flops on the dump
       lines, and every group is one-hot in every state and transition.
     - Rows ``amplitude_spread_250m`` and ``settling``, whose sweep starts
       from reset. Row ``logic_bench`` checks every group one-hot in every
       state, in reset and after every code-to-code transition, on the RTL
       and on the routed netlist, and row ``logic_reset`` counts unknown
       outputs after reset. The gap during a transition with drawn wiring
       stays open in ``signoff/pending`` (see C2 below).
   * - R5
     - DFT windows taken against their own start read 180 deg apart at
       250 MHz, atan2 returns code 9 as -157.5 deg, residues around 180 deg
       average to 90 deg, and atan2(0, 0) gives 0 silently.
     - medium
     - Every DFT is taken against the LO source's t = 0, differences are
       wrapped into (-180, 180], the mean rotation is the angle of the summed
       unit phasors, and a dead code fails the run.
     - Known-answer tests in ``tests/test_phase.py`` and
       ``tests/test_tester.py``.
   * - R6
     - Code 1 with lo_q lagging lo_i lands at -22.5 deg and every code at
       -k x 22.5 deg, while the DC test still reads +22.5 deg.
     - low
     - lo_q leads lo_i by 90 deg, the output is v(op) - v(on), and a unit on
       ``ip`` with ``lo_ip`` high raises it.
     - Known-answer test of the direction of rotation. Row ``function_tt``.
   * - R7
     - LO feedthrough at the 45 dB budget moves a code by up to 0.32 deg,
       which the mean rotation does not remove, so a model without it misses
       the 0.3 deg agreement before any fitting error.
     - medium
     - Each quad model carries an LO-to-output coupling fitted from the
       block simulation with no tail current.
     - Row ``model_agreement``. Bench ``quad`` has a slice with every unit
       dumped, and the model's coupling is fitted from it and taken off
       every other slice before its lag is fitted (C4 below).
   * - R8
     - A lag fitted as a + b / sqrt(I) is infinite for an empty tail, which
       codes 0, 4, 8 and 12 leave in a whole quad, and ngspice stops.
     - low
     - The lag is fitted against the unit count at 5, 9, 12 and 13 units and
       is not evaluated for an empty tail.
     - ``test_model_codes_with_an_empty_tail`` in ``tests/test_model.py``
       runs the compiled model at codes 0, 4, 8 and 12 and checks each
       phase. Below 5 units the lag is held at its 5-unit value.
   * - R9
     - With 64 DC states a sample and 10,000 model draws as ngspice runs, CI
       needs about 146 CPU minutes plus 17 to 33 minutes a sample.
     - medium
     - The DC bench reads only the 18 distinct steering states, each at both
       LO polarities. The model's yield is arithmetic on its phase
       sensitivities.
     - CI wall time printed by ``.ci/run`` (see the README). Bench
       ``model_yield`` runs 10 model parameter sets of 16 codes each in one
       ngspice run a sample and draws 10,000 times in NumPy.

Crossed corners
---------------

The locked corners pair slow devices with high resistance and fast devices
with low resistance. The crossings below pair them the other way, skew the
NMOS against the PMOS, and take typical devices to both supply ends. Each
line is from ``make crossings JOBS=4`` (``signoff sim`` on
``signoff/crossed/donvec_crossed.toml``) on the circuit of commit f1d714f,
with donvec_core extracted from its layout, the bias as its schematic and
the logic as its routed netlist. Phase errors are at 250 MHz and 400 MHz.
The output levels are the lowest and highest of op and on over the whole
250 MHz sweep, reset and every symbol edge included. The lag spread is the
model's fitted quad lag from 5 to 13 units (bench ``quad``), and the
start-up is the unit current's settling after a 1 us ramp of the supply
and the reference (bench ``bias``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase error (deg)
     - Spread (dB)
     - Settling (deg)
     - Tail min (V)
     - 45 deg code (mVpp)
     - op in sweep (V)
     - Lag spread (deg)
     - Start-up (us)
   * - ss, -40 C, 1.62 V, res and cap low
     - 0.234, 0.398
     - 0.313
     - 0.030
     - 0.604
     - 394
     - 0.480 to 0.723
     - 0.814
     - 1.043
   * - ss, 85 C, 1.62 V, res and cap low
     - 0.171, 0.302
     - 0.304
     - 0.067
     - 0.666
     - 393
     - 0.498 to 0.739
     - 0.670
     - 1.054
   * - ff, 85 C, 1.62 V, res and cap high
     - 0.176, 0.257
     - 0.324
     - 0.072
     - 0.769
     - 460
     - 0.491 to 0.789
     - 0.758
     - 1.063
   * - ff, -40 C, 1.98 V, res and cap low
     - 0.257, 0.432
     - 0.325
     - 0.059
     - 1.064
     - 414
     - 0.816 to 1.071
     - 0.912
     - 1.051
   * - sf, -40 C, 1.62 V
     - 0.217, 0.380
     - 0.318
     - 0.028
     - 0.709
     - 441
     - 0.498 to 0.773
     - 0.886
     - 1.044
   * - sf, 85 C, 1.62 V
     - 0.165, 0.275
     - 0.308
     - 0.031
     - 0.761
     - 438
     - 0.516 to 0.790
     - 0.720
     - 1.056
   * - fs, -40 C, 1.62 V
     - 0.209, 0.361
     - 0.316
     - 0.030
     - 0.612
     - 435
     - 0.449 to 0.721
     - 0.837
     - 1.048
   * - fs, 85 C, 1.62 V
     - 0.168, 0.268
     - 0.309
     - 0.033
     - 0.666
     - 432
     - 0.470 to 0.741
     - 0.702
     - 1.059
   * - tt, 27 C, 1.62 V
     - 0.177, 0.315
     - 0.312
     - 0.032
     - 0.691
     - 435
     - 0.486 to 0.758
     - 0.781
     - 1.053
   * - tt, 27 C, 1.98 V
     - 0.218, 0.356
     - 0.321
     - 0.090
     - 1.027
     - 455
     - 0.781 to 1.067
     - 0.794
     - 1.058

On that run every crossing met every row of the specification and every
block worked at every crossing. The 45 deg fundamental is at least 393 mVpp
everywhere, the output stays within 0.449 to 1.071 V, and the model's fit
holds at every crossing (with the 5-unit lag then held at 2 ps, where the
fit now holds the shortest lag that the model can form at 4 ps). An earlier run of the crossings (commit 4d57f01,
with the logic as Yosys synthesised it and only the arrays drawn) found
three weak points, which were mended, kept as rows or listed:

- With the follower sinks copied from the bias mirror, the output level
  followed vdd, and the static level at op reached 0.3495 V at fs, 85 C and
  at ff, 85 C with res high, and 0.896 V at ff, -40 C, 1.98 V (schematic
  donvec_dac, before the layout). The sink reference is now fed from vdd
  through res_high_po, so the sinks draw 14 uA a device at ss, 1.62 V and
  27 uA at ff, 1.98 V with res low. The whole-circuit levels after a symbol
  had settled then stayed between 0.373 and 0.883 V at every crossing, and
  between 0.365 and 0.871 V at the corners of the sign-off run on commit
  4d57f01. The static
  bench was harsher: at ss, 1.62 V, -40 C with res high it read 0.348 V
  (``signoff sim signoff/donvec.toml output --corner ss_n40C_1v62`` on
  commit 4d57f01), 2 mV under the window. With the present output stage
  the same command reads 0.384 V (commit b9fc5bb).
- At sf and ss, -40 C, 1.62 V a group moving from a tail to the dump has no
  steering line above half the supply for up to 1.12 ns, where the
  schematic with 5 fF of estimated wiring a line showed up to 270 ps. The dump line comes from a set
  flip-flop and now drives up to 47 fF of wiring. The settling row still
  holds, and the gap is listed in ``signoff/pending``.
- The 45 deg fundamental is least at ss, 85 C, 1.62 V with res and cap low
  (308 mVpp against 300 then). That crossing is a corner of
  ``signoff/donvec.toml`` and holds row ``fundamental_45_res_low``. With the
  body-tied followers it reads 393 mVpp on the drawn core (below).

Output level after a symbol edge
--------------------------------

The follower must never slew, so its sinks and the 2 kohm load at the
lowest output level must carry 1.2 x 1 pF x the steepest fall at ``op``, in
the first nanoseconds after a symbol edge as well as in the settled symbol.
Row ``output_level`` holds the lowest level of ``op`` and ``on`` over the
whole 250 MHz sweep, reset included, at or above 0.35 V at every corner, so
that the sinks stay saturated. The budget sought is 0.38 V.

On the crossings of commit 4d57f01, with the logic as Yosys synthesised it,
``op`` fell at 0.40 V/ns after an edge and reached 0.331 V at fs, -40 C,
where the 16 sinks and the load carried 0.40 mA against the 0.48 mA needed.
Each side now has 24 sinks and followers of 64/0.5 um. In bench ``output``
the larger sinks alone take 20 to 40 mV from the output, and the wider
followers give back 55 to 130 mV (sizes changed by hand on commit b031ca1,
runs not kept). Followers of 96/1 um gave the same level but made the quad
lag follow the output swing (see the design failures). The shaping
capacitors are 13 x 12.5 um, which keeps the pole at 1.74 x f_LO at
typical.

The figures below are from ``signoff sim`` of bench ``sweep`` at 250 MHz
(``--at f_lo=250e6``), with donvec_dac extracted and the other blocks as
schematics. The fall is the largest drop of ``op`` or ``on`` over 50 ps
within 5 ns of a symbol edge, read from the sweep's waveform by a script
outside the benches. The current is the sinks' at that corner (bench
``bias``) plus the load's at the lowest level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit
     - Lowest (V)
     - Highest (V)
     - Fall (V/ns)
     - Needed (mA)
     - Sinks and load (mA)
   * - fs, -40 C, 1.62 V
     - b031ca1
     - 0.371
     - 0.591
     - 0.239
     - 0.287
     - 0.435
   * - ss, -40 C, 1.62 V
     - b031ca1
     - 0.364
     - 0.603
     - 0.233
     - 0.280
     - 0.411
   * - fs, -40 C, 1.62 V
     - b9fc5bb
     - 0.401
     - 0.641
     - 0.312
     - 0.374
     - 0.574
   * - ss, -40 C, 1.62 V
     - b9fc5bb
     - 0.393
     - 0.653
     - 0.316
     - 0.379
     - 0.540
   * - ss, 85 C, 1.62 V
     - b9fc5bb
     - 0.417
     - 0.678
     - 0.283
     - 0.340
     - 0.545
   * - ss, 85 C, 1.62 V, res and cap low
     - b9fc5bb
     - 0.452
     - 0.666
     - 0.304
     - 0.365
     - 0.652
   * - tt, 27 C, 1.8 V
     - b9fc5bb
     - 0.566
     - 0.815
     - 0.323
     - 0.388
     - 0.750
   * - ff, 85 C, 1.98 V
     - b9fc5bb
     - 0.737
     - 0.966
     - 0.334
     - 0.401
     - 0.986

With the routed logic and the present output stage the fall after an edge
is 0.28 to 0.34 V/ns, under the 0.40 V/ns of the synthesised logic. The
present sinks would carry 0.40 V/ns with the margin at every corner above. The highest level is 0.966 V at ff, 85 C, 1.98 V,
above the 0.9 V that the plan set to bound the followers' load current.
The supply power at typical is 4.15 mW against 6 mW (3.47 mW before the
change). The other rows of the sweep hold at these corners on commit
b9fc5bb: phase error 0.160 to 0.195 deg, amplitude spread 0.302 to
0.322 dB, settling 0.025 to 0.033 deg, lowest tail 0.613 V.

Body-tied followers and the output window
-----------------------------------------

The differential fundamental at the 45 deg code is about 23 x RL x Iu.
The sheet resistance of res_high_po spans 277 to 370 ohm/sq over its
corners while the unit current follows the bench reference, so the
fundamental is least where the resistor is low. With the followers in the
substrate, the body effect took their gain down to about 0.8, and the
45 deg code read 351.2 mVpp at ss, 85 C, 1.62 V with res and cap low on the
schematic of commit e378be2. The followers are now nfet_01v8 of 48/0.5 um
(six 8 um fingers), each with its body tied to its source in a p-well of
its own over a deep n-well at vdd. Bench ``output`` reads a follower gain
of 0.909 at typical, and the fundamental is at least 399.6 mVpp at every
corner and crossing in the table below, against the 375 mVpp sought.

The figures are from ``signoff sim`` on the schematic of commit 375865b:
bench ``phase`` at code 2, and the 250 MHz sweep (``--at f_lo=250e6`` at
the locked corners, the benches of ``make crossings`` at the crossings).
The sweep was not run at ss, 85 C, 1.62 V with res and cap high.

.. list-table::
   :header-rows: 1

   * - Corner
     - 45 deg code (mVpp)
     - Lowest (V)
     - Highest (V)
     - Fall (V/ns)
     - Needed (mA)
     - Sinks and load (mA)
   * - tt, 27 C, 1.8 V
     - 456.2
     - 0.636
     - 0.912
     - 0.355
     - 0.426
     - 0.789
   * - ss, -40 C, 1.62 V
     - 473.2
     - 0.444
     - 0.736
     - 0.345
     - 0.413
     - 0.568
   * - ss, 85 C, 1.62 V
     - 467.5
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ff, 85 C, 1.98 V
     - 424.2
     - 0.824
     - 1.076
     - 0.378
     - 0.454
     - 1.034
   * - ss, 85 C, 1.62 V, res and cap low
     - 400.5
     - 0.501
     - 0.740
     - 0.336
     - 0.404
     - 0.680
   * - ss, -40 C, 1.62 V, res and cap low
     - 399.6
     - 0.487
     - 0.723
     - 0.394
     - 0.473
     - 0.687
   * - ff, 85 C, 1.62 V, res and cap high
     - 475.4
     - 0.492
     - 0.789
     - 0.316
     - 0.380
     - 0.593
   * - ff, -40 C, 1.98 V, res and cap low
     - 419.4
     - 0.823
     - 1.070
     - 0.406
     - 0.487
     - 1.068
   * - sf, -40 C, 1.62 V
     - 450.1
     - 0.501
     - 0.772
     - 0.366
     - 0.439
     - 0.659
   * - sf, 85 C, 1.62 V
     - 449.6
     - 0.517
     - 0.789
     - 0.338
     - 0.405
     - 0.655
   * - fs, -40 C, 1.62 V
     - 444.3
     - 0.454
     - 0.722
     - 0.347
     - 0.417
     - 0.604
   * - fs, 85 C, 1.62 V
     - 442.7
     - 0.473
     - 0.741
     - 0.317
     - 0.381
     - 0.604
   * - tt, 27 C, 1.62 V
     - 445.3
     - 0.489
     - 0.758
     - 0.336
     - 0.403
     - 0.633
   * - tt, 27 C, 1.98 V
     - 464.8
     - 0.787
     - 1.067
     - 0.364
     - 0.436
     - 0.948

The level of ``op`` rises by 60 to 90 mV with the body tie, which lifts the floor
to 0.444 V at ss, -40 C, 1.62 V and the top to 1.076 V at ff, 85 C,
1.98 V. The plan set the top near 0.9 V as a bound on the followers' load
current, which it budgeted at 2.0 mA at typical inside the 6 mW row. That
bound still holds where it was set: at typical the top of the output is
0.912 V, the followers and sinks draw 1.70 mA (bench ``output``), and the
supply power over the sweep is 4.31 mW against the 4.5 mW sought. Above
typical the level follows vdd, because the follower gate sits at vdd less
the load drop, so the top is highest at 1.98 V. There the 2 kohm load takes
up to 0.54 mA a side and the supply power is 5.75 mW, which no row limits,
and the follower keeps 0.9 V from drain to source, so it stays saturated.
The next stage, modelled as 2 kohm and 1 pF, sets no limit of its own on
the level. The top is therefore left to rise with the supply, and the
0.9 V bound applies at typical.

The follower never slews. The fall is the largest drop of ``op`` or ``on``
over 50 ps within 5 ns of a symbol edge in the 250 MHz sweep, and the
current is that of the 24 sinks at the corner (bench ``bias``) plus the
load's at the lowest level. The p-well to deep n-well junction, about
50 fF from each output to vdd by the first estimate, is not in the
schematic (see the design failures, Kit well diode under the followers),
and moved the fundamental by -0.35 % as a fixed capacitor. The drawn core
carries it as described under Drawn core.

Settling and empty tails
------------------------

Codes 0, 4, 8 and 12 leave one array with no unit on either tail, and any
code leaves the unused tail of each array empty. An empty tail floats up
toward 1.0 V and is discharged when the next symbol puts units on it. No
crossing moves the settling figure near its limit: it is 0.021 to 0.039 deg
at the crossings (``make crossings`` on commit 4d57f01) and 0.03 to 0.06 deg
at the locked corners with the drawn arrays (sign-off run on commit
4d57f01), against 2 deg. The keep-alive current of finding R3 is therefore not
fitted. It would also add a code-independent drop across the loads, which the
output window cannot spare.

Quad lag against the unit count
-------------------------------

Bench ``quad`` measures the lag of the quad output's fundamental behind the
LO source with 5, 9, 12 and 13 units on one tail. The lag grows with the
unit count, by 0.72 to 0.96 deg of the LO from 5 to 13 units at the
crossings and the locked corners, which is the opposite sign to the
C_T x dV / (m x Iu) estimate of R3. These quad figures were written with
commit 05016a6, which added the slices of both quads, and no run of them
at the crossings was recorded. The sign-off run of that commit reads
0.853 deg for the fitted lag spread at typical. One more slice, with 9
units on each
quad as code 2 has, lags 2.2 ps more than the slice with 9 units on one
quad, so most of the rise follows the output swing rather than the tail's
own count. A code of the whole circuit swings the output by 12.7 to 13
units whatever the split between I and Q, so the whole-circuit phase error
stays at 0.18 to 0.21 deg (sign-off run on commit 4d57f01 and crossings on
the same commit). The model carries both terms (Model, in the
datasheet).

Drawn arrays
------------

donvec_dac is drawn by ``layout/donvec_dac.py`` as a 3 by 9 array of units
inside a ring of dummy units, 68.7 by 76.9 um (5284 um2). I and Q are point
mirrors of each other about the centre, which holds a dummy. The groups of
5, 4 and 3 units have their centroids exactly at the centre. The two
single-unit groups sit one row pitch (17.4 um) below and above it. Each row
carries the four tails as neighbouring met2 tracks, ordered so that every
unit pin that crosses a tail crosses its I or Q twin too, with a vdd track
between the tails and the steering lines.

The extracted wiring capacitance of each tail is below, from
``signoff extract signoff/donvec_dac.toml donvec_dac`` on commit a276909
(Magic, capacitance only, summed over each net's capacitors to every other
net). The devices on a tail add about 24.6 fF to it: 8.0 fF in the 13
switch drains (junction and channel), 11.6 fF in the sources of the two quad
switches, one of them conducting, and the 5 fF of wiring estimated inside
the quad. That device share is from the operating point of the extracted
donvec_dac with both quads and the output stage at ss, 1.62 V, -40 C, code 0
with the LO static, summed over ngspice's device capacitances on ``ip`` (a
deck written on commit e7c9123 and not kept). It is taken as the same on
every tail.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Total (fF)
   * - ip
     - 31.91
     - 56.5
   * - qp
     - 31.88
     - 56.5
   * - in
     - 28.50
     - 53.1
   * - qn
     - 27.82
     - 52.4

Every tail is over the 45 fF of the plan's budget, which was first declared
met on the wiring alone. The lag spread that this capacitance causes is held
by row ``model_lag_spread`` (0.853 deg against 1.0 in the sign-off run on
commit 05016a6), so the quads must not add to it when they are drawn.

The I and Q wiring of each sign agrees within 2.4 %. The positive tails carry
about 12 % more than the negative ones, so a code's lag depends slightly on
the signs of its components. The whole-circuit phase error with the
extracted arrays is 0.18 to 0.20 deg at the corners of the sign-off run on
commit 4d57f01, against 0.18 to 0.19 deg on the schematic with 30 fF
estimated on each tail (sign-off run on commit 6a11de3). ``vbn`` and
``vbc`` carry 82.5 and 97.9 fF, and the whole array 698.5 fF of wiring.

Drawn core
----------

The whole signal path is drawn as donvec_core by ``layout/donvec_core.py``,
which places the arrays of ``layout/donvec_dac.py`` unchanged, two quads of
``layout/donvec_quad.py`` and the output stage of ``layout/donvec_output.py``
(picture in the datasheet). The quads stand beside the arrays' bottom row
of dummy units, inside the arrays' own outline between the dump riser and
the bias risers, and quad Q is the mirror image of quad I about the core's
axis, with its tail routes. Below the arrays' corners, as the plan first
placed them, each tail needed 21 to 24 um more riser and came out 0.8 to
1.1 fF over its budget (see the design failures). The LO lines enter at
each quad's outer edge. ``outp``, ``tie`` and ``outn`` cross the dummy row
as met2 lines between the quads and drop on met3 to the output stage, which
is centred on the axis below the arrays.

Each quad holds two rows of four 6 um fingers with the drains outside and
the three natives as one strip between the rows (``outn``, ``tn``, ``tp``,
``outp`` under three gates on ``tie``) in one thick-oxide island. Every
shape that couples an LO line to a tail or a summing node has its image
under a half turn about the quad's centre, which keeps ``lop`` and ``lon``
and swaps ``tp`` with ``tn`` and ``outp`` with ``outn``. The LO lines close
as rings around the native strip, ``lop`` on met3 and ``lon`` on met4. The
first drawing ran the LO lines along one half of the rows, and the squelch
read 67.5 dB (see the design failures). The differential coupling from the
LO into the summing nodes, [C(lop, outp) - C(lop, outn)] - [C(lon, outp) -
C(lon, outn)], is now -0.4 aF, and into the tails 8.5 aF, against 195 and
870 aF before (extracted core of commit b96719e).

Capacitance of the tails and the summing nodes, today's (the extracted
arrays with the quads and output stage as schematics and their estimated
wiring, commit 652519d and earlier) against the drawn core (commit
b96719e). Wiring is the sum of each net's capacitors in ``signoff extract
signoff/donvec.toml donvec_core``. The totals add the devices and were read
with a 10 MHz AC source on each node of the extracted netlist at typical,
every unit dumped and the LO static (decks not kept), on the core of commit
6c6c743 without the output stage. The drawn totals add to that reading the
change of each tail's wiring up to commit b96719e. The summing nodes'
wiring holds the output stage's, of which about 14.5 fF is Magic's
coupling from the capacitors' met4 plate to their met3 plate, which the
capacitor's own top electrode largely screens.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring today (fF)
     - Wiring drawn (fF)
     - Total today (fF)
     - Total drawn (fF)
   * - ip
     - 36.9 (5 estimated in the quad)
     - 36.52
     - 67.37
     - 66.56
   * - in
     - 33.5
     - 33.33
     - 63.96
     - 63.37
   * - qp
     - 36.9
     - 36.59
     - 67.35
     - 66.63
   * - qn
     - 32.8
     - 32.75
     - 63.29
     - 62.79
   * - outp
     - 20 (estimated)
     - 42.58
     - 
     - 
   * - outn
     - 20 (estimated)
     - 42.58
     - 
     - 

Every tail holds less than today's. Each quad adds 3.98 fF of wiring to
both of its tails alike, but the two tails of a quad stay 4.9 and 5.9 %
apart (I and Q), against the 2 % sought, because the arrays' own wiring
puts 3.2 and 3.8 fF more on the positive tails, as the drawn arrays above
show. Closing that gap takes about 3 fF more on the negative tails, which
would put them over their own budget, or a change to the arrays, which
``signoff/donvec_dac.toml`` signs off as drawn. The model carries the
difference as the negative tails' own lag (``tail_n_lag``, 0.71 ps at
typical).

The core alone, its steering and tie driven from the bench with no logic
(bench ``core``, row ``core_phase_error`` of ``signoff/donvec_core.toml``),
reads 0.185 to 0.234 deg of phase error at 250 MHz over the five corners
(CI of commit 7ee712e), against the 0.4 deg sought. Over 30 mismatch seeds
at ss, 1.62 V, -40 C the worst code reads 0.202 to 0.572 deg, and mean +
3 sigma is 0.670 deg against the 0.8 deg sought (``make core_mc`` on commit
f1d714f, 31 runs, outside CI).

The followers sit in isolated p-wells, and Magic extracts no device for the
p-well to deep n-well junction (57 um2 and 30.5 um a well). It counts about
6.6 fF of it as wiring from ``op`` and ``on`` to vdd, so the top level
carries the remaining 19 fF at typical (25.2 fF in all at 0.8 V of reverse
bias, from the kit's diode model) as a fixed capacitor on each output.

Review of the logic and model changes
-------------------------------------

The steering logic and the model changed from the plan, so the changes
were reviewed the same way, by a reviewer given only the requirements, the
plan and a description of the changes, on paper. The changes were these.
The dump lines come from reset flip-flops that hold their inverse and an
inverter, because set flip-flops miss the 1.5 ns clock-to-steering budget
at ss_n40C_1v60. The flip-flops take ``clk`` from the port with no clock
tree. Every slice of bench ``quad`` carries both quads and both arrays, and
the model's lag is a term in the tail's own count plus a term in the output
swing. The model yield takes its unit sigma from eight group currents of
each sample.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The benches simulated the logic as Yosys synthesised it, with
       ``dfrtp_1`` driving each steering line and a small inverter on each
       dump line, while the routed logic has a ``buf_12`` port buffer on
       every line. The edges differ by a factor of five, so the settling and
       one-hot figures described a netlist that is never built.
     - medium
     - ``make logic`` runs the stock flow and converts its routed netlist
       (``6_final.v``) to the SPICE subcircuit that every bench simulates.
       The logic bench's gate-level run uses the same netlist.
     - Every whole-circuit bench (rows ``function``, ``phase_error_250m``,
       ``settling`` and the rest) and row ``logic_bench``.
   * - C2
     - Half the supply is the wrong threshold for a unit's path. A switch
       carries its unit only with its gate above about 1.25 V at 1.62 V. A
       sign change of a group (tail to tail) also crosses its two lines near
       the middle, and codes 0 to 4 or reset from code 2 move 13 to 18 units
       at once.
     - medium
     - None yet. With the routed logic's port buffers, the gap at ss,
       1.62 V, -40 C is 0.15 ns below half the supply and 0.23 ns below
       1.25 V (sweep deck of commit 05016a6 rerun with the steering lines
       saved, see Steering group briefly without a path, in the design
       failures). It is kept open.
     - Row ``settling`` (every transition of the sweep, from reset).
       ``logic.one_hot_transitions`` in ``signoff/pending``.
   * - C3
     - A first-order all-pass set to a lag T delays the switching of a
       100 ps trapezoid LO by less than T, 89 ps for 112 ps, so a fit that
       took the lag as the all-pass constant would miss by up to 0.29 deg at
       250 MHz with the plan's lags.
     - medium
     - Each lag is solved on the model's own all-pass and switching
       function in the fit, by bisection at the run's LO frequency.
     - ``test_long_lag_solved_on_the_allpass`` in ``tests/test_model.py``.
       Row ``model_agreement`` at typical. Bench ``model`` run once outside
       CI (``signoff sim`` on commit ff9888e) agrees within 0.173 deg at
       ss, 1.62 V, -40 C and 0.122 deg at ff, 1.98 V, 85 C, where the
       fitted lags are 34.1 to 38.8 ps and 17.0 to 22.3 ps.
   * - C4
     - Every slice of bench ``quad`` runs both quads with their LO, so each
       fitted lag and gain already holds the feedthrough, which the model
       then adds again.
     - medium
     - The slice with every unit dumped is subtracted from every other
       slice before its lag and gain are fitted.
     - ``test_skew_and_feedthrough_recovered``, with a coupling 37 dB under
       the 13-unit output.
   * - C5
     - Eight group currents give the unit sigma 7 degrees of freedom in a
       sample. The estimate spans 0.56 to 1.42 times the true sigma between
       its 5 % and 95 % points, so one sample's yield can read far from the
       truth.
     - medium
     - None within a sample, because benches share no results. The yield
       row is a stretch row and gates nothing. Each sample prints its own
       sigma, and the 30-seed run of row ``dc_phase_error_mc`` gives the
       mismatch of the whole circuit.
     - ``test_unit_sigma_known_spread``.
   * - C6
     - The gains fitted in a mismatch sample carry that sample's I group
       errors, and the draws add unit errors again.
     - medium
     - The sample's own I group currents are taken off the gains before the
       sensitivities are run. The I/Q skew is the Q quad's lag less the I
       quad's at 9 units, applied once through its sensitivity.
     - ``test_group_errors_taken_off_the_gains``,
       ``test_draws_nominal_and_skew``.
   * - C7
     - Two static states set through the symbol put every active group of
       an array on one tail and cannot resolve four groups.
     - low
     - None needed. Bench ``units`` drives the steering lines directly,
       5 units to the positive tail and 4 to the negative, then 3 and 1.
     - ``benches/units.sp``.

The reviewer found no fault in reset and its release (recovery needs under
0.1 ns at ss and rst_n settles 5 ns before the edge), in the hold check,
which has no flop-to-flop path, in the linearisation of the yield (0.007
deg off for a 4.5 % group error), or at codes 0, 4, 8 and 12. These
figures come from that review on paper and have no run behind them.

Second review
-------------

Once every row was met, the signed-off design was read again by two
reviewers, one through the netlists, benches, model and layout script and
one through the sign-off set-up and the documents. A third reviewer read
the requirements and the revised plan, and found S5. The table keeps the
findings on the signed-off design with their fixes and the test or run
that covers each now. Figures marked CI are from ``bash .ci/run`` on a
clean clone of commit d8c7794.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The command benches ``model`` and ``model_yield`` take the last
       sample written as the end of the run. ngspice exits 0 after
       "Timestep too small" with a cut-off waveform, so a fit could come
       from half a run.
     - high
     - A command bench fails on an aborted analysis, on a waveform that
       stops short of the deck's end time, and on a DC sweep that stops
       short of its last point.
     - Known-answer tests in ``tests/test_model.py``: a cut-off waveform,
       an abort line in the log, a DC sweep that stops short, a missing
       table, and a complete run that passes. Every simulation of the
       benches ``model``, ``model_yield`` and ``quad`` goes through that
       check.
   * - D2
     - Row ``model_agreement`` compared phase errors after each side's own
       mean rotation, where the row asks for each code's absolute phase.
     - high
     - The figure is the largest per-code difference of absolute phase,
       and the model's output path is fitted until the row holds.
     - Row ``model_agreement``: 0.080 deg of absolute phase at worst
       (code 7), the phase errors 0.057 deg apart and the amplitudes
       0.24 % (CI, tt). The transistor side is the sixteen codes held
       static on the run's netlist. Against the whole-circuit sweep of the
       same circuit the model read 0.072 deg and the two transistor
       references differ by 0.056 deg at most (``signoff sim`` on commit
       52ee36e).
   * - D3
     - Bench ``bias`` held ``iref`` at 20 uA from t = 0 while vdd ramped,
       so row ``bias_startup`` could not see the state with no current.
     - low
     - ``iref`` rises from zero with vdd over the 1 us ramp. The unit
       current stays under 0.02 uA for the first 0.5 us of the ramp.
     - Row ``bias_startup``: 1.047 to 1.063 us at the five corners of
       ``signoff/donvec.toml`` (``signoff sim signoff/donvec.toml bias
       --corner`` each, commit b9fc5bb, schematic bias and output stage,
       extracted donvec_dac).
   * - D4
     - The logic was simulated without junction areas or routed wiring,
       and the flow's 50 fF set_load is under a drawn steering line, so
       the one-hot gap and the clock-to-steering time were optimistic.
     - medium
     - The logic netlist carries junction areas and routed wiring, the
       set_load is the real line load, and the gap is measured again at
       ss and sf, -40 C.
     - ``tools/logic_netlist.py`` gives every transistor its junctions from
       the kit's diffusion rules and every routed net its capacitance from
       the flow's SPEF, and adds 10 fF of wire to each line. set_load is
       67 fF, the heaviest drawn line (46.8 fF) with its five switch gates
       and that wire. Rows ``settling`` (0.082 deg at ss, -40 C) and
       ``logic_setup_slack`` (0.186 ns) in CI. Bench ``gap`` (``make
       gap``) reads 0.185 ns at ss and 0.190 ns at sf, -40 C, 1.62 V, with
       no line above 1.25 V, which stays in ``signoff/pending``.
   * - D5
     - The follower sinks drew 14 uA each at ss, 1.62 V, and after a symbol
       edge ``op`` fell at 0.40 V/ns, which needs 0.48 mA into 1 pF with
       the 1.2 margin against the 0.40 mA of the sinks and the 2 kohm load.
       ``op`` fell to 0.331 V at fs, -40 C (crossings on commit 4d57f01).
     - medium
     - 24 sinks a side, 0.34 mA at ss, 1.62 V, and followers of 64/0.5 um
       to keep the level up (see Output level after a symbol edge).
     - Row ``output_level``: at least 0.393 V at every corner of
       ``signoff/donvec.toml`` on commit b9fc5bb (see Output level after a
       symbol edge).
   * - D6
     - The 45 fF tail budget was declared met on the wiring alone.
     - low
     - The total tail capacitance is given, 52 to 57 fF with the arrays
       drawn (see Drawn arrays) and 63 to 67 fF with the whole core drawn,
       no more than with the quads as schematics (see Drawn core).
     - Row ``model_lag_spread``
   * - D7
     - Three attempts in the design failures had no run, the crossings
       were quoted as meeting every row from a run before the routed logic,
       and the shaping pole was 1.75 x f_LO in the netlist and 1.9 x in the
       datasheet.
     - low
     - Every figure names its run or says that it has none. The crossings
       are dated to commit 4d57f01. The pole is 1.74 x f_LO at typical
       (436 MHz), from an AC run of the output stage with both quads
       carrying 9 units a side and the LO static (commit b9fc5bb,
       schematic, deck not kept). Bench ``output``, which has no quad
       drains, reads 501 MHz.
     - Reading of this document, the design failures and the datasheet
   * - D8
     - The data-switch comment claimed a triode drop under 70 mV, and bench
       ``units`` held the tails at 0.72 V.
     - low
     - At ss, 1.62 V, -40 C the switch's source sits near 0.57 V, so with
       the tails at 0.75 to 0.80 V, their mean level while carrying units
       in the sweep, it is saturated with 0.18 to 0.23 V across it (vdsat
       0.11 V). The comment says so. Bench ``units`` holds the tails 0.85 V
       under vdd, the mean of that range. At the old 0.72 V the switch had
       0.16 V across it and was also saturated.
     - ``unit_sigma_pct`` of bench ``model_yield``. The unit current moves
       by 2.5 nA between the two tail levels, and over ngspice seeds 1 to
       8 at ss, 1.62 V, -40 C the unit sigma from the eight group currents
       is 1.109 % on average at both levels (the deck of bench ``units``
       of commit 566043b run by ngspice with mismatch on and each tail
       level set in turn, extracted donvec_dac, runs not kept). In CI the
       three samples read 1.458, 0.862 and 0.861 %.
   * - D9
     - CI took 2,717 s on 8 cores, about 4 CPU hours, and would pass its
       120-minute limit on 2 cores.
     - high
     - 100 CPU minutes for the whole of CI.
     - ``.ci/run`` prints its CPU time: 92.9 CPU minutes and 1112 s on
       8 cores (CI), with the cost of each bench in the README. The 80 CPU
       minutes and 15 minutes sought are not reached and stand in
       ``signoff/pending``.
   * - D10
     - On a fresh clone ``make phase`` stopped before any simulation,
       because the Makefile used base notation that dash does not know.
     - high
     - The conversion works in any shell, and ``.ci/run`` also runs the
       README's main job.
     - ``.ci/run``, which runs ``make phase`` before ``make test``. The
       Makefile converts ``CODE`` with Python and stops on a code that is
       not four binary digits.
   * - S5
     - The earlier CPU budget of 6 CPU minutes a sweep and 1 a DC sample
       was short by 1.6 to 2.5 times.
     - medium
     - A table of points and CPU time for each bench, short DC states
       with a coarse step while the LO is static, and the smallest port
       drive that meets 1.5 ns.
     - The README's table of each bench's points and CPU time from CI:
       5,930 to 6,010 points and 235 s a 250 MHz sweep, 634 to 736 points
       and 47 s a DC sample. The port buffers stay, because the flow's
       sizing alone left the lines slow enough to pull ``op`` under
       0.35 V (design failures, Slow steering lines without port
       buffers). Their fingers are folded instead.

Third review
------------

The squelch finding of the second review (S1) and the third review's
findings on the landed design of commit fe2cf4e are kept here. The third
review ran ``bash .ci/run`` on a clean clone of that commit, ran the
README's main job as a new user would, and read the waveforms of the sweep
at ss, 1.62 V, -40 C. The second review's findings on the drawn core (S2,
S4) are kept here too, now that the core is drawn. The third review's
findings on the quadrature generator (G1 to G5) are in Quadrature
generator below. Figures marked
CI are from ``bash .ci/run`` on a clean clone of commit 50fff80.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Squelch by dumping the units alone leaves each quad's tails
       floating. The quad switch whose LO gate is high recharges a tail in
       subthreshold, commutated by the LO, and the two tails of a quad rest
       at different levels. A reset taken after the 45 deg code left the
       output 55 to 57 dB down 20 ns after the edge and 60 to 62 dB at
       100 ns, at tt, ss -40 C and ss 85 C (commit b031ca1).
     - high
     - Squelch steers every group to the dump and raises the ``tie`` line
       on the same edge. In each quad a native nfet_03v3_nvt of
       0.42/0.5 um joins the two tails, and two more lift the tails to the
       summing nodes, which the loads hold at vdd in squelch (see Review
       of the squelch lifts). A tie of nfet_01v8 or nfet_01v8_lvt could
       not join the risen tails (design failures, Squelch tie without gate
       drive).
     - Rows ``squelch_attenuation`` (every corner) and
       ``squelch_attenuation_mc`` (each of 30 seeds at ss, 1.62 V, -40 C), at
       least 80 dB: 135.3 dB at worst over the corners (ss, 1.62 V, 85 C) and
       108.3 dB in the worst seed (seed 16) (CI), and on the drawn core
       113.4 dB (ff, 1.98 V, 85 C) and 105.2 dB (sample 15) (CI of
       7ee712e), once the quads' LO coupling was made symmetric (see Drawn
       core). Bench ``squelch`` runs at
       reltol 1e-4. At reltol 1e-5 the 30 seeds and the corner run moved by
       0.06 dB at most, and the worst seed read 108.29 against 108.33 dB
       (``signoff sim`` squelch with the deck's reltol edited in a copy of
       commit 50fff80). A tone 80 dB under 400 mVpp on 0.8 V of common mode in
       ``tests/test_squelch.py``. Rows ``squelch_on_time`` and
       ``squelch_off_time`` from bench ``modes``. The planted fault of the
       squelch switches entered as nfet_01v8.
   * - S2
     - With the charge estimate C_T dV / (m Iu), a 60 fF tail gives several
       degrees of lag spread, so C_T would need to be under 16 fF.
     - none
     - Not taken, because the measured lag spread is under 1.0 deg with
       tails of 55 to 67 fF and of the opposite sign to the estimate. The
       drawn core must not add to the tails, and it does not: each holds
       less than with the quads as schematics (see Drawn core).
     - Row ``model_lag_spread`` on the extracted core: 0.786 deg at
       typical (CI of 7ee712e), and 0.670 to 0.912 deg at the crossings (see Crossed
       corners).
   * - S4
     - Judged on absolute phase, a model fitted from schematic blocks
       cannot hold 0.3 deg against an extracted core, since 20 fF on
       ``outp`` and ``outn`` moves every code by several tenths of a
       degree.
     - medium
     - The model's block benches (``quad``, ``output``, ``units``) run on
       the same extracted core as the transistor codes they are compared
       with, the core's steering held by the bench. The static reading of
       bench ``output`` carries more capacitance than the switching quads
       show, so the fit takes the shaping capacitance down until the quad
       at 5 units lags by 2 ps (design failures, Model's shaping capacitor
       against the quad lag).
     - Row ``model_agreement``: 0.077 deg at typical (CI of 7ee712e).
   * - L1
     - Absolute phase depends on the time step. The sweep's 100 ps cap
       moves every code's absolute phase by about 0.1 deg, so the model
       read 0.154 deg against the sweep (code 3, CI of fe2cf4e) where the
       static slices of the row, at 20 ps, give 0.080 deg.
     - low
     - Every absolute-phase comparison runs at a step of 20 ps or less and
       names its run.
     - Row ``model_agreement``, whose transistor side is the static slices
       of bench ``quad`` at a 20 ps cap, and whose model run is at 5 ps,
       both on the extracted core. The comparison with the sweep
       quoted under D2 was at the sweep's 100 ps cap and is kept only as
       the record of that run.
   * - L2
     - ``make phase``, the README's main job, printed only the phase
       against the LO. For code 0101 at ss, 1.62 V, -40 C it printed
       67.4 deg, where the nominal phase is 112.5 deg and the modulator's
       own rotation is about -45 deg.
     - low
     - ``make phase`` also runs code 0000 at the same corner and prints
       the code's phase from it beside the nominal k x 22.5 deg, and the
       phase against the LO as before.
     - Known-answer tests of the printed line in ``tests/test_relative.py``.
       ``.ci/run`` runs ``make phase``: code 0010 at typical reads 45.27 deg
       from code 0000 against 45.00 nominal, 5.27 deg from the LO (CI).
   * - L3
     - 97.6 of the 100 CPU minutes were spent (clean clone of fe2cf4e),
       while the squelch with its 30 seeds, the modes, the drawn core and
       the generator each add benches. CI stops at 120 minutes and a later
       machine may have only 2 cores.
     - medium
     - 120 CPU minutes with the modes and the squelch, 130 with the drawn
       core and 150 with the generator. Bench ``squelch`` drives the
       steering from the bench and has no logic, and the faults of the
       logic rerun only the RTL half of bench ``logic``, with no second
       flow run.
     - ``.ci/run`` prints its CPU time: 85.0 CPU minutes and 911 s on 8 cores
       (CI). The README's table gives each bench's cost.

The budget of 2 ns of setup and of hold slack for the logic could not be met
under the 1.5 ns clock-to-steering limit, because on an output path the two
slacks add up to at most 1.5 ns less the spread between the slow and fast
corners. It was replaced by the budget that bounds a real risk: at least
0.15 ns of setup slack at the slow corner with the real 67 fF line load,
where the 1.5 ns window is spent, and hold slack of at least 0. The routed
logic with the modes and the squelch meets it with 0.186 ns of setup slack
at ss_n40C_1v60 and 0.333 ns of hold slack at ff_n40C_1v95 (CI).

Review of the squelch lifts
---------------------------

With the tie alone, the worst of 30 seeds at ss, 1.62 V, -40 C read
84.2 dB against the 100 dB sought, because the tied tails rest near
1.09 V, where the quad switch whose LO gate is high still conducts. The
lifts from each tail to its summing node changed the plan's squelch, so
the change was reviewed by a reviewer given only the requirements, the
plan and the change. The reviewer worked its cases with ngspice decks of
single devices of the kit and of one quad with its loads, ideal unit
currents and the plan's LO (deck Q below), and by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The change claimed that the residue no longer depends on mismatch.
       In deck Q with the lifts the worst seeds read 109.2 to 112.3 dB and
       the two tails end up to 32 mV apart. A 5 mV offset on one quad
       switch gives 112.2 dB, so the residue is the LO feedthrough through
       the switches' mismatched, bias-dependent capacitance, which the lift
       does not remove.
     - low
     - The circuit's comment and this document state the residue as
       limited by mismatch. Every squelch switch and quad switch is an
       instance of its own, so each has its own mismatch draw.
     - Row ``squelch_attenuation_mc``: 108.3 dB in the worst seed (seed 16)
       (CI), where the tie alone gave 84.2 dB (seed 6, ``signoff sim`` squelch
       on commit 512313e).
   * - T2
     - The natives add 0.30 fF to a tail at each terminal, 0.6 fF a tail
       with the tie and the lift, and 0.28 fF a summing node from each
       quad, where the change gave 0.3 and 0.15 fF. In deck Q this adds
       0.008 deg of lag spread.
     - low
     - None needed for the schematic. When the quads are drawn, the three
       natives of a quad are one diffusion strip (outp, tp, tn, outn under
       three gates on the tie line), placed beside the quad and counted in
       the total tail capacitance.
     - Row ``model_lag_spread``: 0.778 deg (CI), 0.784 deg before the
       squelch (CI of d8c7794), and 0.786 deg on the drawn core (CI of
       7ee712e), where the strip sits between each quad's two rows and its
       junctions are in the tails' totals (see Drawn core).
   * - T3
     - The native needs HVI, LVTN and LVID with it, or it extracts as
       another device. It must keep 0.36 um from LV diffusion, 0.36 to
       0.415 um from lvt gates, 0.7 um between HVI islands, and 0.48 um
       from res_high_po.
     - low
     - One HVI island a quad holding the strip of T2, drawn with its
       layers by the layout script, and LVS shows the device as
       nfet_03v3_nvt.
     - ``layout/donvec_quad.py`` draws the strip in one island with HVI,
       LVTN, LVID and HVNTM, and LVS of donvec_core extracts
       the six natives as nfet_03v3_nvt (``signoff/donvec_core.toml``).
   * - T4
     - The change gave the tails as 0.55 to 0.9 V and the summing nodes
       as 1.2 to 1.7 V outside squelch. At 1.98 V the tails sit at 0.96 to
       1.24 V and the summing nodes reach vdd in a half cycle with no
       current.
     - none
     - Ranges corrected: tails 0.55 to 1.25 V, summing nodes up to vdd.
       Higher tails only turn the natives off harder.
     - Row ``tail_headroom``.

The reviewer found these to hold. With the gate at 0 V a native leaks at
most 4.3 nA (sf, 85 C, 1.98 V, tail at 0.55 V), which bounds its effect at
0.005 deg and 0.0004 dB, and at -40 C at most 1.2 pA. In squelch the tails
rise to within 0.065 to 0.116 V of the summing nodes at every corner,
within 2.2 to 5.8 ns, and the summing nodes sit within 1 mV of vdd. After
the release the active tail falls to its level within about 1 ns, and the
output is within 0.0005 dB and 0.024 deg of its final value 10 ns after the
edge. No node exceeds vdd. These are the reviewer's own ngspice runs of
deck Q and of single devices at tt, ss, ff, sf and fs, -40 to 85 C, 1.62
and 1.98 V, with the kit's mismatch section for the seeds, and none of them
is a run of this project's netlists. The lifts moved the sweep's phase error by
under 0.001 deg and its power at typical by under 0.001 mW at tt and at
ss, 1.62 V, -40 C (``signoff sim`` sweep on commit 0fed4aa without them and
on commit 6ea6f6e with them).

Quadrature generator
--------------------

The third review's findings on the quadrature generator were taken into
the plan before the generator was built, and donvec_quadgen follows that
plan, so it had no review of its own. Figures marked CI are from
``bash .ci/run`` on a clean clone of commit e7b7fe9, the generator as its
schematic, at 500 MHz input unless given.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A whole-circuit sweep with the generator, from rst_n with 500 ns of
       lock at a 20 ps step, is about 41,000 points and 27 CPU minutes, so
       six such sweeps would take 164 CPU minutes.
     - high
     - Lock within 250 ns. The generator is judged on short benches of
       itself with both quads as its load (``quadgen``,
       ``quadgen_startup``), and one whole-circuit sweep on donvec_top_gen
       runs in CI, at typical, from rst_n with 250 ns of lock before the
       first symbol. ``make sweep_gen CORNER=all`` runs the other corners
       and 400 MHz. No bench starts from another's result.
     - The CPU time that ``.ci/run`` prints and the README's table of
       bench costs. ``sweep_gen`` holds its step at 50 ps (design
       failures, Generator bench at a coarse time step).
   * - G2
     - At 4.4 mV a degree, 1 mV sigma of integrator offset alone is
       0.68 deg at 3 sigma, and CML XOR loads 1 um wide are 1.45 % apart,
       so D reaches about 2.5 deg at 3 sigma.
     - high
     - The detector is two Gilbert XORs on one load pair, I under Q in one
       and Q under I in the other, with res_high_po_2p85 loads of 620 um2
       and 0.8 V of differential swing (8.6 mV a degree). The integrator is
       a fully differential folded cascode with 20/1 um inputs and long
       fold sources and sinks. A one-sigma step of each device's threshold,
       or of each resistor, sums in quadrature to the spread that 30 seeds
       give (design failures, Loop offset by sensitivity). Enlarging the
       largest terms took mean + 3 sigma to 0.639 deg but left the
       integrator's bias unstarted 2 us into a supply ramp at ss, 1.62 V,
       -40 C, so it was not kept (design failures, Integrator bias that
       started too slowly).
     - Rows ``quadgen_error_mc`` and ``quadgen_error_mc_after``, mean
       -/+ 3 sigma of the signed D over 30 seeds at ss, 1.62 V, -40 C:
       mean 0.080 and 0.087 deg, sigma 0.218 and 0.223 deg, so -0.574 to
       0.733 deg and -0.582 to 0.755 deg (CI). The 0.5 deg budget is not met and stands in
       ``signoff/pending``.
   * - G3
     - With 100 ps edges the trim reaches about 50 ps, so at 400 MHz and
       45 % duty 75 ps stay uncorrected and D is 3.7 to 5.4 deg.
     - high
     - The clock buffer's first stage has an output pole near 150 ps and
       a native trim pair injects up to 24 uA of offset current there. The
       trim reaches +271/-281 ps at ss, 1.62 V, -40 C and +177/-178 ps at
       ff, 1.98 V, 85 C for vtp - vtn of +/-0.3 V, at 400 to 800 MHz
       (forward path alone with an ideal control, commit b044815).
     - Row ``quadgen_error_range`` at 400 and 800 MHz at ss, 1.62 V,
       -40 C and ff, 1.98 V, 85 C, from 45 % duty stepped to 55 %: D at
       most 0.068 deg, lock at most 170 ns (ff, 400 MHz) (CI). At ss,
       1.62 V, 85 C with res and cap low, outside CI, D reads 0.570 deg at
       400 MHz, where the trim is shortest (``signoff sim`` on commit
       e7b7fe9).
   * - G4
     - An LO line carries about 80 fF, so a line driver needs about
       0.6 mA for a 150 ps edge, and the generator comes to about 3.2 mW.
     - medium
     - Line drivers of 520 uA into 840 ohm, placed at the quads. The drawn
       core brings each quad's LO lines out at its outer edge with 4.3 fF
       of wiring (extracted), and donvec_top_gen adds 10 fF a line for
       the run to the drivers and the detector's tap. The specification's
       6 mW applies to donvec_top, and donvec_top_gen's total is reported
       beside it.
     - Rows ``quadgen_edge`` (at most 150 ps at every corner: 130.8 to
       146.1 ps, but 151.6 ps at ss, 1.62 V, 85 C, which stands in
       ``signoff/pending``) and ``quadgen_power`` (3.10 mW at typical)
       (CI). The 2.5 mW budget is not met and stands in
       ``signoff/pending``.
   * - G5
     - The phase budget's shares added to 3.62 deg when the lag spread
       was read as a share, and the generator's loading had no share.
     - medium
     - The lag spread bounds the 0.6 deg skew share. The generator gets
       0.5 deg for D and 0.3 deg for loading, so the phase error on
       donvec_top_gen may exceed donvec_top's by at most 0.8 deg.
     - Rows ``function_gen`` and ``phase_error_gen`` (at most 1.0 deg at
       typical, 0.8 over donvec_top's 0.2 deg) on bench ``sweep_gen``.
       ``make sweep_gen CORNER=all`` at 250 and 400 MHz, in the table
       below: at most 0.261 deg at 250 MHz and 0.352 deg at 400 MHz.

The loop's sign comes from the integrator's input wiring. The planted fault
that exchanges the two inputs runs the trim to its end, and row
``quadgen_error`` reads 27.3 to 39.1 deg over the five corners (CI).

The whole circuit on donvec_top_gen at every corner and at both LO
frequencies (``make sweep_gen CORNER=all`` and ``make sweep_gen CORNER=all
F_LO=400e6`` on commit d85641d, extracted core, generator as its
schematic) gives 16 correct codes everywhere. The 45 deg amplitude is that
of code 2 in the sweep, and D is taken over the whole sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO
     - Phase error (deg)
     - Spread (dB)
     - Settling (deg)
     - 45 deg (mVpp)
     - Tail min (V)
     - Output (V)
     - Power (mW)
     - D (deg)
   * - tt_027C_1v80
     - 250 MHz
     - 0.227
     - 0.315
     - 0.070
     - 449.5
     - 0.888
     - 0.632 to 0.912
     - 7.443
     - 0.046
   * - ss_n40C_1v62
     - 250 MHz
     - 0.205
     - 0.324
     - 0.037
     - 463.7
     - 0.638
     - 0.438 to 0.736
     - 5.924
     - 0.007
   * - ss_085C_1v62
     - 250 MHz
     - 0.224
     - 0.323
     - 0.082
     - 457.3
     - 0.668
     - 0.460 to 0.756
     - 5.917
     - 0.028
   * - ff_085C_1v98
     - 250 MHz
     - 0.253
     - 0.331
     - 0.054
     - 420.1
     - 1.142
     - 0.821 to 1.077
     - 9.233
     - 0.071
   * - ss_085C_1v62_rlow
     - 250 MHz
     - 0.261
     - 0.336
     - 0.029
     - 395.9
     - 0.692
     - 0.499 to 0.739
     - 6.260
     - 0.124
   * - tt_027C_1v80
     - 400 MHz
     - 0.316
     - 0.338
     - 0.117
     - 364.0
     - 0.886
     - 0.660 to 0.912
     - 7.442
     - 0.032
   * - ss_n40C_1v62
     - 400 MHz
     - 0.288
     - 0.331
     - 0.082
     - 357.6
     - 0.593
     - 0.472 to 0.736
     - 5.923
     - 0.040
   * - ss_085C_1v62
     - 400 MHz
     - 0.325
     - 0.336
     - 0.110
     - 335.6
     - 0.660
     - 0.498 to 0.756
     - 5.914
     - 0.064
   * - ff_085C_1v98
     - 400 MHz
     - 0.352
     - 0.350
     - 0.093
     - 357.6
     - 1.146
     - 0.844 to 1.077
     - 9.233
     - 0.043
   * - ss_085C_1v62_rlow
     - 400 MHz
     - 0.295
     - 0.351
     - 0.056
     - 328.4
     - 0.665
     - 0.526 to 0.739
     - 6.260
     - 0.117

The largest phase error at 250 MHz, 0.261 deg, is 0.057 deg over
donvec_top's largest in its CI run (0.204 deg), against the 0.8 deg
allowed. The 45 deg amplitude stays over 300 mVpp and the spread under
0.6 dB at every corner. The tail keeps at least 0.593 V and the output at
least 0.438 V. D taken over single LO cycles, one at the end of each
symbol, spreads by 0.32 to 0.70 deg over the sixteen codes, which holds
the loop's ripple and any code-dependent loading of the lines together.
The phase errors above already contain both.

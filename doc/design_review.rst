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
     - Row ``power_tt``. ``sweep`` at ss, 1.62 V, -40 C for the output
       floor.
   * - R3
     - With 70 fF on each tail and a 0.37 V dip at the crossing, the quad
       delay is about 100 ps at 13 units and 260 ps at 5, which spreads the
       codes by 2.0 to 2.7 deg against a 1.0 deg share.
     - medium
     - Dip at most 0.25 V (from R1) and at most 45 fF on a drawn tail, with
       the quads placed against the arrays. An equal keep-alive current in
       both tails of a quad is the fallback.
     - Bench ``quad`` prints the lag at 5, 9, 12 and 13 units. The drawn
       tails carry 27.8 to 31.9 fF of wiring (see Drawn arrays). Row
       ``phase_error_250m`` on the extracted arrays at every corner.
   * - R4
     - A reset that clears all 24 steering flops leaves every unit with no
       path. At the first edge the units release about 60 fC onto ``vbn``,
       so code 0 reads about 0.5 dB high.
     - medium
     - Reset sends every group to the dump through set flops on the dump
       lines, and every group is one-hot in every state and transition.
     - Rows ``amplitude_spread_250m`` and ``settling``, whose sweep starts
       from reset. The logic's own one-hot bench is not built yet
       (``signoff/pending``).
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
     - Row ``model_agreement``. Not built yet (``signoff/pending``).
   * - R8
     - A lag fitted as a + b / sqrt(I) is infinite for an empty tail, which
       codes 0, 4, 8 and 12 leave in a whole quad, and ngspice stops.
     - low
     - The lag is fitted against the unit count at 5, 9, 12 and 13 units and
       is not evaluated for an empty tail.
     - Model known-answer test over codes 0, 4, 8 and 12. Not built yet
       (``signoff/pending``).
   * - R9
     - With 64 DC states a sample and 10,000 model draws as ngspice runs, CI
       needs about 146 CPU minutes plus 17 to 33 minutes a sample.
     - medium
     - The DC bench reads only the 18 distinct steering states, each at both
       LO polarities. The model's yield is arithmetic on its phase
       sensitivities.
     - CI wall time printed by ``.ci/run``. The model yield is not built yet
       (``signoff/pending``).

donvec 16-PSK vector modulator
==============================

donvec turns a 4-bit symbol k into the phase k x 22.5 deg of a 250 MHz
carrier, on SKY130 with one 1.62 to 1.98 V supply from -40 to 85 C, with no
trim. Two arrays of 13 identical cascoded NMOS unit current sources build
the I and Q components as whole numbers of units (13, 12, 9, 5 or 0), so the
weights rest on equal units. Three-way data switches steer every unit into
the positive tail, the negative tail or a dump at vdd, which sets the sign
and keeps the supply current constant. Two NMOS switching quads commutate
the tails with the quadrature LO, res_high_po loads sum both quads, and
NMOS source followers drive the next stage. The steering logic registers
the symbol on the symbol clock.

Block diagram
-------------

::

   sym[3:0], clk ---> donvec_logic ---- 24 steering lines ----+
                                                              v
   iref ---> donvec_bias -- vbn, vbc --> donvec_dac: I array (13 units), Q array (13 units), dump to vdd
                  |                         | ip, in               | qp, qn
                  | vbf         lo_i ---> donvec_quad          donvec_quad <--- lo_q
                  |                         +---- outp, outn -----+
                  +------------------> donvec_output (loads, shaping, followers) ---> op, on

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - donvec_bias
     - cascoded NMOS mirror from the reference current, the cascode gate
       line, the follower sink reference fed from vdd through res_high_po,
       and a bypass capacitor on every bias line
   * - donvec_dac
     - 26 units, each a source (5/1.5 um), a cascode and three data
       switches, in groups of 5, 4, 3 and 1 units an array, with 29 dummy
       units, drawn
   * - donvec_quad
     - one switching quad of nfet_01v8_lvt (12/0.15 um), used for I and Q
   * - donvec_output
     - two res_high_po loads of about 850 ohm, two shaping capacitors for a
       pole at 1.74 x 250 MHz at typical with the quad drains and the
       followers, two source followers (64/0.5 um) with 24 sinks each
   * - donvec_logic
     - 24 reset flip-flops behind the decoder, routed by the stock flow on
       sky130_fd_sc_hd (129 cells, 2479 um2 die)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - one supply for the analog blocks and the logic
   * - iref
     - input
     - 20 uA reference current into the pin
   * - lo_ip, lo_in, lo_qp, lo_qn
     - input
     - quadrature LO, CML levels high at vdd with a 0.5 V swing, lo_q
       leading lo_i by 90 deg
   * - clk
     - input
     - symbol clock, symbols taken on the rising edge
   * - rst_n
     - input
     - asynchronous reset, active low, steers every unit to the dump
   * - sym[3:0]
     - input
     - symbol k, phase k x 22.5 deg
   * - test_en, test_q
     - input
     - test mode: with test_en high the array that test_q does not select
       (I for test_q low, Q for test_q high) is kept and the other is
       steered to the dump
   * - op, on
     - output
     - differential output. v(op) - v(on) rises while a unit is on ``ip``
       and ``lo_ip`` is high

Steering
--------

Each array's four groups of 5, 4, 3 and 1 units are used as a thermometer.
A used group goes to the positive tail for a positive component and to the
negative tail for a negative one, and an unused group goes to the dump.
Every group has exactly one line high in every state, and reset sends every
group to the dump.

.. list-table::
   :header-rows: 1

   * - Code k
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - I units
     - 13
     - 12
     - 9
     - 5
     - 0
     - -5
     - -9
     - -12
     - -13
     - -12
     - -9
     - -5
     - 0
     - 5
     - 9
     - 12
   * - Q units
     - 0
     - 5
     - 9
     - 12
     - 13
     - 12
     - 9
     - 5
     - 0
     - -5
     - -9
     - -12
     - -13
     - -12
     - -9
     - -5

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference current iref
     - 20 uA from a source of 1 Mohm and 1 pF
   * - LO frequency
     - 250 MHz (400 MHz judged as a stretch figure)
   * - LO drive
     - CML, high at vdd, 0.5 V swing, 100 ps 10-90 % edges, 100 ohm source
       on each line
   * - Symbol clock
     - up to 50 MHz, 100 ps edges, 100 ohm source
   * - sym, test_en, test_q, rst_n
     - full swing, change 5 ns after the falling clock edge, 100 ohm source
   * - Load on op and on
     - 2 kohm and 1 pF to ground each

Electrical characteristics
--------------------------

Every figure below is from the sign-off run of commit 05016a6
(``bash .ci/run`` on a clean clone, ``signoff run signoff/donvec.toml`` and
``signoff/donvec_dac.toml``), repeated on commit 3334ba0 with identical
figures, at the corners of ``signoff/donvec.toml``:
tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62 and ff_085C_1v98 (res and cap high
at ss, low at ff), and ss_085C_1v62_rlow (ss, 1.62 V, 85 C with res and cap
low). The worst corner is given. "Extracted" means donvec_dac simulated from
its extracted layout, capacitance only, with the bias, quads and output
stage as schematics with estimated wire loads and the logic as its routed
netlist of kit transistors. Mismatch rows use fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 30 22 14 16 18

   * - Parameter
     - Conditions
     - Limit
     - Worst (corner)
     - View
   * - Codes within 11.25 deg of nominal
     - 250 MHz, every corner
     - 16
     - 16 (all)
     - extracted
   * - Phase error, mean rotation removed
     - 250 MHz, every corner
     - 3.0 deg max
     - 0.195 deg (tt, ss -40 C)
     - extracted
   * - Phase error, test mode at DC
     - tt
     - 1.2 deg max
     - 0.256 deg
     - extracted
   * - Phase error at DC, mean + 3 sigma
     - ss, 1.62 V, -40 C, 30 seeds
     - 2.0 deg max
     - 0.592 deg
     - extracted
   * - Amplitude spread over the codes
     - 250 MHz, every corner
     - 0.6 dB max
     - 0.356 dB (ss 85 C)
     - extracted
   * - Fundamental at the 45 deg code
     - ss, 1.62 V, -40 C, 2 kohm and 1 pF
     - 300 mVpp min
     - 371 mVpp
     - extracted
   * - Fundamental at the 45 deg code
     - ss, 1.62 V, 85 C, res and cap low
     - 300 mVpp min
     - 308 mVpp
     - extracted
   * - Settling, phase 10 ns after the clock edge
     - every corner, worst symbol
     - 2 deg max
     - 0.036 deg (ss 85 C)
     - extracted
   * - Supply power, logic included
     - tt, 250 MHz sweep
     - 6 mW max
     - 3.47 mW
     - extracted
   * - Lowest quad tail voltage
     - every corner, LO crossings included
     - 0.55 V min
     - 0.613 V (ss -40 C)
     - extracted
   * - Bias start-up, unit current within 1 %
     - 1 us supply ramp, every corner
     - 2 us max
     - 1.059 us (ss 85 C)
     - extracted
   * - Phase error at 400 MHz (stretch)
     - every corner
     - 2.0 deg max
     - 0.307 deg (ff 85 C)
     - extracted
   * - DC phase error of the drawn arrays alone
     - ``signoff/donvec_dac.toml``, four locked corners
     - 0.4 deg max
     - 0.305 deg (ss 85 C)
     - extracted
   * - Model against transistors, each code
     - tt, 250 MHz
     - 0.3 deg max
     - 0.136 deg
     - model and extracted
   * - Fitted quad lag, 5 to 13 units
     - tt, 250 MHz
     - 1.0 deg max
     - 0.853 deg
     - model fit
   * - Model yield, draws under 2.5 deg (stretch)
     - ss, 1.62 V, -40 C, 3 samples of 10,000 draws
     - 99 % min
     - 100 % (each sample)
     - model
   * - Logic testbench failures, unknown bits after reset
     - RTL and routed netlist, Icarus
     - 0, 0
     - 0, 0
     - logic
   * - Routing violations, setup and hold slack
     - 50 MHz, ss_n40C_1v60 and ff_n40C_1v95, 5 % derate
     - 0, 0 ns min, 0 ns min
     - 0, 0.205 ns, 0.328 ns
     - routed logic

In this run ``op`` and ``on`` stay within 0.364 to 0.871 V over the 250 MHz
sweep at every corner, symbol edges included, read from the sweep's
waveforms. The ten crossings of the design review (``make crossings``,
outside CI) were last run on commit 4d57f01 with the synthesised logic.

The output stage was changed after this run (24 sinks a side, followers of
64/0.5 um, shaping capacitors of 13 x 12.5 um). On commit b9fc5bb the sweep
at each corner alone (``signoff sim signoff/donvec.toml sweep --corner
NAME --at f_lo=250e6``) gives row ``output_level`` 0.393 V at ss, 1.62 V,
-40 C, a highest level of 0.966 V at ff, 85 C, 1.98 V, and 4.15 mW at
typical, and bench ``phase`` gives 401.6 mVpp at ss, 1.62 V, -40 C and
348.3 mVpp at ss, 1.62 V, 85 C with res and cap low. The table above is
not yet repeated for it.

Model
-----

``model/donvec_model.va`` is compiled by OpenVAF (``make model``) into
``build/donvec_model.osdi`` and loaded in ngspice with ``pre_osdi``. It
takes the four LO lines, the 24 steering lines and the supply, and drives
``op`` and ``on`` behind the followers' output resistance. Each tail's
current is the sum of its units' currents, each unit with its own factor
(``unit_i0`` to ``unit_q12``) so that a draw can carry mismatch. Each tail
commutates with a tanh of its quad's LO, delayed by a first-order all-pass
whose delay is the tail's lag. The lag is a piecewise linear function of
the tail's own unit count, fitted at 5, 9, 12 and 13 units and held at its
5-unit value below, plus ``swing_lag`` for each unit of output swing, and
the Q quad adds ``skew``. A count-dependent gain scales each tail, each quad
adds an LO-to-output coupling, and the loads, shaping capacitors and
followers follow. The model uses no event function.

Bench ``model`` fits the parameters at the run's corner from the block
benches ``quad``, ``bias`` and ``output``, run first in the same bench
through the run's models and cells, prints them, runs the model at the 16
codes and compares it with a whole-circuit transistor sweep made in the
same bench. Each side's phase errors are taken after its own mean rotation.

Bench ``model_yield`` runs at ss, 1.62 V, -40 C in each of three mismatch
samples. It fits the model from that sample's block benches, reads the
eight group currents of the sample's own arrays (bench ``units``) for the
unit sigma, and takes the groups' errors off the fitted gains. Ten model
runs give each code's phase sensitivity to each group's current and to the
I/Q skew, and 10,000 draws of the 26 unit currents are then arithmetic on
those sensitivities, with the sample's own skew applied once.

Fitted at tt_027C_1v80 in that run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - From
   * - ``unit_current``
     - 20.75 uA
     - bench ``bias``, every unit dumped
   * - ``load``, ``shaping``
     - 849.4 ohm, 386.6 fF
     - bench ``output``, DC slope and the 3 dB point
   * - ``follow_r``, follower slope
     - 223.6 ohm, 0.734
     - bench ``output``, phase into 2 kohm and 1 pF and DC sweep
   * - ``lag_5``, ``lag_9``, ``lag_12``, ``lag_13``
     - 28.40, 30.31, 32.64, 33.32 ps
     - bench ``quad``, one quad on 5 to 13 units
   * - ``swing_lag``
     - 0.570 ps a unit
     - bench ``quad``, both quads on 9 units
   * - ``gain_5`` to ``gain_13``
     - 1.0175, 1.0150, 1.0138, 1.0134
     - bench ``quad``
   * - ``skew``
     - 0.037 ps
     - bench ``quad``, the Q quad on 9 units
   * - ``feed_g``, ``feed_c``
     - under 0.1 nS and 0.001 aF, as the schematic quads are symmetric
     - bench ``quad``, every unit dumped

The model's phase error is 0.206 deg at worst against the transistors'
0.195 deg, and the two differ by 0.136 deg at most (code 13). Bench
``model`` run once outside CI on commit ff9888e gave 0.173 deg at
ss_n40C_1v62 and 0.122 deg at ff_085C_1v98, and a fitted lag spread of
0.961 deg at ss_n40C_1v62. In the three
yield samples the unit sigma read 1.46, 0.86 and 0.86 %, the I/Q skew
-0.92, 0.21 and 1.32 ps, and the worst code's mean + 3 sigma over the draws
0.70, 0.78 and 0.57 deg. Each sample's unit sigma rests on eight group
currents, 7 degrees of freedom, so by the design review's arithmetic it
reads within 0.56 to 1.42 times the true sigma nine times in ten.

Logic
-----

``rtl/donvec_logic.sv`` registers the decoded steering of the symbol on the
rising clock edge. ``make logic`` runs the stock OpenROAD flow on it
(``flow/``, sky130hd, 50 MHz, slow ss_n40C_1v60 and fast ff_n40C_1v95
Liberty, 5 % derate) and converts the routed netlist into the subcircuit
that every bench simulates, so the analog benches see the port buffers and
inverters that are built. The flip-flops take ``clk`` from the port with no
clock tree, and each dump line leaves a reset flip-flop through an inverter.
The outputs are constrained to change within 1.5 ns of the clock edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, die area
     - 129 (24 ``dfrtp_1``, 24 ``buf_12`` port buffers), 2479 um2
   * - Setup slack, ss_n40C_1v60
     - 0.205 ns against 1.5 ns clock-to-steering
   * - Hold slack, ff_n40C_1v95
     - 0.328 ns
   * - Routing and antenna violations
     - 0, 0
   * - Testbench checks
     - 1316 a run, on the RTL and on the routed netlist with the kit's cell
       models

The testbench checks every code, both test modes, reset at time zero and
in use, and all 256 code-to-code transitions against a reference decoder
written from cos and sin, with every group one-hot in every state.

Layout
------

donvec_dac is drawn by ``layout/donvec_dac.py`` (``make layout``) as a
3 x 9 array of units inside a ring of dummy units, 68.7 x 76.9 um
(5284 um2). The groups of 5, 4 and 3 units have their centroids at the
array's centre, and I and Q are point mirrors of each other. It passes DRC
in the kit's KLayout deck and in Magic's full rules and matches its
schematic in netgen (``signoff/donvec_dac.toml``). Every bench simulates its
extracted netlist, capacitance only. The other blocks are not drawn.

.. image:: donvec_dac_layout.png

Curves
------

The plots are made by ``make plots`` from the run folders of the sign-off
run named above.

Phase error of the 16 codes at 250 MHz at every corner, with the model's at
typical:

.. image:: plots/phase_error.png

Constellation at typical, mean rotation removed:

.. image:: plots/constellation.png

Output and its phase after the clock edge that starts code 14 at typical,
the phase taken over one LO cycle from each instant against the last cycle
of the symbol:

.. image:: plots/settling.png

Maximum phase error in test mode at DC over 30 mismatch samples at ss,
1.62 V, -40 C:

.. image:: plots/mismatch.png

Figures not met
---------------

Every row of the specification is met. These budgets of the design are
not, and stand in ``signoff/pending`` with their figures:

- The 45 deg fundamental at ss, 1.62 V, 85 C with res and cap low is
  308 mVpp, short of the 375 mVpp sought for 25 % margin over the limit.
- The top of the output window, 0.9 V. With the output stage of commit
  b9fc5bb ``op`` and ``on`` reach 0.966 V at ff, 85 C, 1.98 V. The floor
  sought, 0.38 V, is met with 0.393 V at ss, 1.62 V, -40 C.
- The logic's setup and hold slack are 0.205 and 0.328 ns against 2 ns
  sought. Under the 1.5 ns clock-to-steering limit the two add up to less
  than 1.5 ns.
- A group moving to the dump or between tails has no line above 1.25 V
  for up to 0.23 ns at ss, 1.62 V, -40 C.
- CI takes 2717 s (commit 3334ba0) against 30 minutes sought.

donvec 16-PSK vector modulator
==============================

donvec turns a 4-bit symbol k into the phase k x 22.5 deg of a 250 MHz
carrier, on SKY130 with one 1.62 to 1.98 V supply from -40 to 85 C, with no
trim. Two arrays of 13 identical cascoded NMOS unit current sources build
the I and Q components as whole numbers of units (13, 12, 9, 5 or 0), so the
weights rest on equal units. Three-way data switches steer every unit into
the positive tail, the negative tail or a dump at vdd, which sets the sign
and keeps the arrays' current constant. Two NMOS switching quads commutate
the tails with the quadrature LO, res_high_po loads sum both quads, and
NMOS source followers drive the next stage. The steering logic registers
the symbol on the symbol clock. The same sixteen steering states also serve
8-PSK, QPSK and BPSK, and a squelch dumps every unit and ties each quad's
tails, so that the output falls more than 100 dB.

Block diagram
-------------

::

   sym[3:0], mode[1:0], squelch, clk ---> donvec_logic ---- 24 steering lines, tie ----+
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
   * - donvec_core
     - the drawn signal path, the three blocks below in one cell
   * - donvec_dac
     - 26 units, each a source (5/1.5 um), a cascode and three data
       switches, in groups of 5, 4, 3 and 1 units an array, with 29 dummy
       units
   * - donvec_quad
     - one switching quad of nfet_01v8_lvt (12/0.15 um), used for I and Q,
       with three native squelch switches (nfet_03v3_nvt, 0.42/0.5 um) that
       join its tails and lift them to the summing nodes in squelch
   * - donvec_output
     - two res_high_po loads (res_high_po_2p85, 6.2 um, about 850 ohm), two
       shaping capacitors for a pole near 1.85 x 250 MHz at typical with
       the quad drains, the wiring and the followers, two source followers
       (48/0.5 um) with their bodies tied to their sources in p-wells of
       their own over a deep n-well, and 24 sinks each
   * - donvec_logic
     - 25 reset flip-flops (the steering and the tie line) behind the mode
       and symbol decoder, routed by the stock flow on sky130_fd_sc_hd
       (162 cells, 2885 um2 die)
   * - donvec_quadgen
     - quadrature generator of donvec_top_gen: a CML clock buffer with a
       duty trim, two CML latches as a divide-by-two, two line drivers, a
       quadrature detector and an integrator, on its own mirror from
       iref_gen (schematic, not drawn)

Two top levels use these blocks. donvec_top takes the quadrature LO on
its four LO pins. donvec_top_gen has donvec_quadgen in place of those pins
and takes one differential 2 x LO input (see Quadrature generator).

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
     - asynchronous reset, active low, steers every unit to the dump and
       ties the quads' tails, over every other input
   * - sym[3:0]
     - input
     - symbol, decoded by the mode (see Modes and squelch)
   * - mode[1:0]
     - input
     - modulation: 16-PSK, 8-PSK, QPSK or BPSK, taken with the symbol
   * - squelch
     - input
     - high steers every unit to the dump and ties the quads' tails on the
       next clock edge, over the mode and the test mode
   * - test_en, test_q
     - input
     - test mode: with test_en high the array that test_q does not select
       (I for test_q low, Q for test_q high) is kept and the other is
       steered to the dump
   * - op, on
     - output
     - differential output. v(op) - v(on) rises while a unit is on ``ip``
       and ``lo_ip`` is high
   * - lo2p, lo2n
     - input
     - donvec_top_gen only, in place of the four LO pins: 2 x LO, 400 to
       800 MHz, CML levels high at vdd with a 0.4 V swing a side, duty
       cycle 45 to 55 %
   * - iref_gen
     - input
     - donvec_top_gen only: the generator's own 20 uA reference current
       into the pin

In donvec_top_gen, rst_n also holds the generator's integrator at its
midpoint, and the first symbol must follow rst_n rising by at least the
lock time.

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

Modes and squelch
-----------------

The decoder maps the mode and the symbol to one of the sixteen codes, and
then the code to the steering, so every mode uses the same steering states
and every steering line still leaves a flip-flop directly. Unused symbol
bits are ignored. A change of mode takes effect on the next clock edge, as
a change of symbol does.

.. list-table::
   :header-rows: 1

   * - mode[1:0]
     - Modulation
     - Symbol bits
     - Code
     - Phase
   * - 00
     - 16-PSK
     - sym[3:0]
     - sym
     - sym x 22.5 deg
   * - 01
     - 8-PSK
     - sym[2:0]
     - 2 x sym[2:0]
     - sym[2:0] x 45 deg
   * - 10
     - QPSK
     - sym[1:0]
     - 4 x sym[1:0]
     - sym[1:0] x 90 deg
   * - 11
     - BPSK
     - sym[0]
     - 8 x sym[0]
     - sym[0] x 180 deg

With ``squelch`` high, the next clock edge steers every group to the dump
and raises the ``tie`` line, which leaves its own flip-flop with the
steering. The units keep flowing into the dump, so the arrays draw the same
current, but the output stage draws more, because the output level rises
while no unit flows through the loads. Dumping the units alone would leave
each quad's tails floating at their last level, where the quad switch whose
LO gate is high goes on recharging them in subthreshold and the LO
commutates that current into the output. ``tie`` therefore closes three
native switches in each quad: one joins the two tails, and one from each
tail to its summing node lifts the tails to the summing nodes, which the
loads hold at vdd while no unit flows. The quad switches then carry no
recharge current, and what is left is the LO feedthrough through their
mismatched capacitance. Native devices are needed because the tails rise to
within a threshold of vdd, where an nfet_01v8 with its gate at vdd no
longer conducts. The edge that releases squelch lowers ``tie`` and returns
the units together.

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
   * - sym, mode, squelch, test_en, test_q, rst_n
     - full swing, change 5 ns after the falling clock edge, 100 ohm source
   * - Load on op and on
     - 2 kohm and 1 pF to ground each

Electrical characteristics
--------------------------

Every figure below is from the sign-off run of commit 7ee712e
(``bash .ci/run`` on a clean clone, ``signoff run`` on
``signoff/donvec.toml``, ``signoff/donvec_core.toml`` and
``signoff/donvec_dac.toml``), at the corners of ``signoff/donvec.toml``:
tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62 and ff_085C_1v98 (res and cap high
at ss, low at ff), and ss_085C_1v62_rlow (ss, 1.62 V, 85 C with res and cap
low). The worst corner is given. "Extracted" means donvec_core, the drawn
signal path, simulated from its extracted layout, capacitance only, with
the bias as its schematic, the wiring between the cells estimated from the
floorplan, and the logic as its routed netlist of kit transistors with
junction areas and the flow's extracted wiring. Mismatch rows use fixed
seeds.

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
     - 0.204 deg (tt)
     - extracted
   * - Phase error, test mode at DC
     - tt
     - 1.2 deg max
     - 0.183 deg
     - extracted
   * - Phase error at DC, mean + 3 sigma
     - ss, 1.62 V, -40 C, 30 seeds
     - 2.0 deg max
     - 0.662 deg
     - extracted
   * - Amplitude spread over the codes
     - 250 MHz, every corner
     - 0.6 dB max
     - 0.319 dB (ss -40 C)
     - extracted
   * - Fundamental at the 45 deg code
     - ss, 1.62 V, -40 C, 2 kohm and 1 pF
     - 300 mVpp min
     - 461 mVpp
     - extracted
   * - Fundamental at the 45 deg code
     - ss, 1.62 V, 85 C, res and cap low
     - 300 mVpp min
     - 393 mVpp
     - extracted
   * - Settling, phase 10 ns after the clock edge
     - every corner, worst symbol
     - 2 deg max
     - 0.097 deg (tt)
     - extracted
   * - Supply power, logic included
     - tt, 250 MHz sweep
     - 6 mW max
     - 4.35 mW
     - extracted
   * - Lowest quad tail voltage
     - every corner, LO crossings included
     - 0.55 V min
     - 0.602 V (ss -40 C)
     - extracted
   * - Lowest level of ``op`` and ``on``
     - every corner, symbol edges and reset included
     - 0.35 V min
     - 0.440 V (ss -40 C)
     - extracted
   * - Bias start-up, unit current within 1 %
     - 1 us ramp of supply and reference, every corner
     - 2 us max
     - 1.063 us (ff 85 C)
     - extracted
   * - Phase error at 400 MHz (stretch)
     - every corner
     - 2.0 deg max
     - 0.342 deg (ff 85 C)
     - extracted
   * - DC phase error of the drawn arrays alone
     - ``signoff/donvec_dac.toml``, four locked corners
     - 0.4 deg max
     - 0.207 deg (ss 85 C)
     - extracted
   * - Phase error at 250 MHz of the drawn core alone
     - ``signoff/donvec_core.toml``, steering from the bench, every corner
     - 3.0 deg max
     - 0.234 deg (tt)
     - extracted
   * - Model against transistors, absolute phase of each code
     - tt, 250 MHz
     - 0.3 deg max
     - 0.077 deg
     - model and extracted
   * - Fitted quad lag, 5 to 13 units
     - tt, 250 MHz
     - 1.0 deg max
     - 0.786 deg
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
     - 0, 0.186 ns, 0.333 ns
     - routed logic
   * - Symbols within 11.25 deg of nominal, 8-PSK, QPSK, BPSK
     - 250 MHz, tt and ss, 1.62 V, -40 C, bench ``modes``
     - 8, 4, 2
     - 8, 4, 2 (both)
     - extracted
   * - Squelch attenuation, 100 ns after the edge, against the 45 deg code
     - every corner
     - 80 dB min
     - 113.4 dB (ff 85 C)
     - extracted
   * - Squelch attenuation, each of 30 seeds
     - ss, 1.62 V, -40 C
     - 80 dB min
     - 105.2 dB (sample 15)
     - extracted
   * - Squelch on, output 40 dB down
     - tt and ss, 1.62 V, -40 C, from the clock edge
     - 20 ns max
     - 2.05 ns (ss -40 C)
     - extracted
   * - Squelch off, output within 0.1 dB and 2 deg of final
     - tt and ss, 1.62 V, -40 C, from the clock edge
     - 20 ns max
     - 1.40 ns (ss -40 C)
     - extracted

In this run ``op`` and ``on`` stay within 0.440 to 1.077 V over the 250 MHz
sweep at every corner, symbol edges included, read from the sweep's
waveforms, and the top is at ff, 85 C, 1.98 V (0.912 V at typical). The
squelch attenuation is 113.4 to 120.6 dB at the five corners and 105.2 to
135.1 dB over the 30 seeds (mean 116.4 dB). The two times are read from a
fundamental over one LO cycle that starts at each instant, so a time stands
for the LO cycle that follows it. Both times move with the LO's phase at
the clock edge, and were read at one phase. The ten crossings of the design
review (``make crossings``, outside CI) were run on commit f1d714f with the
drawn core, and every row holds at each of them, with the 45 deg
fundamental at 393 mVpp or more.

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
5-unit value below. ``load_lag`` and ``load_gain`` add lag and gain for
each unit that the loads carry, ``tail_n_lag`` delays the negative tails,
and the Q quad adds ``skew``. A count-dependent gain scales each tail, each
quad adds an LO-to-output coupling, and the loads and shaping capacitors
follow. The followers' output resistance moves with their common mode. The
model uses no event function.

Bench ``quad`` runs eight slices of the whole analog path with the steering
held, each in its own ngspice on the run's models and cells: the I quad on
0, 5, 9, 12 and 13 units, the negative tail on 13, the Q quad on 9, and both
quads on 9 as code 2. With the output stage alone (bench ``output``) it fits
the model and prints the fitted lag spread, which row ``model_lag_spread``
holds. Bench ``model`` makes the same fit at the run's corner, runs the
model at the 16 codes and compares each code's absolute phase with the
sixteen codes held static on the same netlist, with no mean rotation taken
off either side. Each simulation in these benches fails on an aborted
analysis and on a table that stops short of its deck's end.

Bench ``model_yield`` runs at ss, 1.62 V, -40 C in each of three mismatch
samples. It fits the model from that sample's slices, reads the eight group
currents of the sample's own arrays (bench ``units``, tails held 0.85 V
under vdd as in the sweep) for the unit sigma, and takes the groups' errors
off the fitted gains. Ten model runs give each code's phase sensitivity to
each group's current and to the I/Q skew, and 10,000 draws of the 26 unit
currents are then arithmetic on those sensitivities, with the sample's own
skew applied once.

Fitted at tt_027C_1v80 in that run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - From
   * - ``unit_current``
     - 20.74 uA
     - the drop of the slices' output level with their unit count
   * - ``load``, ``shaping``
     - 849.4 ohm, 388.6 fF
     - bench ``output``, DC slope and the 3 dB point with no quad current
       (404.5 fF), the capacitance then taken down until the shortest lag
       that the model can form is 4 ps
   * - ``follow_r``, follower slope, ``follow_r_level``
     - 172.4 ohm, 0.957, -19.8 ohm/V
     - the followers' phase into 2 kohm and 1 pF in the 13-unit slice and
       the slice of both quads
   * - ``lag_5``, ``lag_9``, ``lag_12``, ``lag_13``
     - 4.01, 7.42, 10.72, 11.69 ps
     - one quad on 5 to 13 units
   * - ``load_lag``, ``load_gain``
     - 0.130 ps and -0.046 % a unit
     - the slice of both quads on 9 units
   * - ``tail_n_lag``
     - 0.73 ps
     - the negative tail on 13 units
   * - ``gain_5`` to ``gain_13``
     - 1.0118, 1.0098, 1.0090, 1.0088
     - one quad on 5 to 13 units
   * - ``skew``
     - 0.033 ps
     - the Q quad on 9 units
   * - ``feed_g``, ``feed_c``
     - under 0.1 nS and 0.1 aF, as the drawn quads are symmetric in their LO coupling
     - every unit dumped

The model's phase error is 0.191 deg at worst against the transistors'
0.215 deg. Their absolute phases differ by 0.077 deg at most (code 7), their
phase errors by 0.057 deg and their amplitudes by 0.21 %. In the three yield
samples the unit sigma read 1.12, 1.44 and 1.49 %, the I/Q skew 0.005,
-0.112 and -0.039 ps, and the worst code's mean + 3 sigma over the draws
0.53, 0.77 and 0.65 deg. Each sample's unit sigma rests on eight group
currents, 7 degrees of freedom, so by the design review's arithmetic it
reads within 0.56 to 1.42 times the true sigma nine times in ten. The
model's fit was run at every crossing (``make crossings`` on commit
f1d714f, with the 5-unit lag then held at 2 ps), where the fitted lag
spread is 0.67 to 0.91 deg, but the model has not been compared with the
transistors there.

Logic
-----

``rtl/donvec_logic.sv`` registers the decoded steering of the mode and the
symbol, and the tie line, on the rising clock edge. ``make logic`` runs the stock OpenROAD flow on it
(``flow/``, sky130hd, 50 MHz, slow ss_n40C_1v60 and fast ff_n40C_1v95
Liberty, 5 % derate) and converts the routed netlist into the subcircuit
that every bench simulates, so the analog benches see the port buffers and
inverters that are built. The netlist gives every transistor its junction
areas from the kit's diffusion rules, every routed net its capacitance from
the flow's extraction (SPEF), and every steering line 10 fF more for the
wire to the arrays. Identical parallel fingers of a cell are folded into one
device, which ngspice simulates exactly as the copies but at a sixth of the
cost for a ``buf_12``. The flip-flops take ``clk`` from the port with no
clock tree, and each dump line and the tie line leave a reset flip-flop
through an inverter.
The outputs are constrained to change within 1.5 ns of the clock edge into
67 fF, the heaviest drawn steering line with its switch gates and wire.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, die area
     - 162 (25 ``dfrtp_1``, 25 ``buf_12`` port buffers), 2885 um2 (CI run of commit 7ee712e)
   * - Setup slack, ss_n40C_1v60
     - 0.186 ns against 1.5 ns clock-to-steering
   * - Hold slack, ff_n40C_1v95
     - 0.333 ns
   * - Routing and antenna violations
     - 0, 0
   * - Testbench checks
     - 6524 a run, on the RTL and on the routed netlist with the kit's cell
       models

The testbench checks every code, both test modes, reset at time zero and
in use, and all 256 code-to-code transitions against a reference decoder
written from cos and sin, with every group one-hot in every state. It also
checks every symbol of every mode against a reference decoder written from
the mode's angle step, every mode after every mode with the mode changing on
the same edge as the symbol and alone, squelch into and out of every code
and in every mode, squelch in both test modes, and the tie line in every
state. The reset test fails on any unknown output and on a tie line that is
not high in reset.

In a move from one tail to the other, or from a tail to the dump, a group
has no line above 1.25 V, where a switch carries its unit, for up to
0.183 ns at ss, 1.62 V, -40 C and 0.189 ns at sf, 1.62 V, -40 C (bench
``gap``, ``make gap``, on the circuit of commit 50fff80 with the bench's
symbols set 6 ns before the edge).

Quadrature generator
--------------------

donvec_quadgen makes the four LO lines from one differential 2 x LO input.
A CML master-slave divide-by-two gives lo_q from the master latch and lo_i
from the slave, so lo_q moves on the rising clock edge and lo_i on the
falling one, and lo_q leads by 90 deg whichever state the divider starts
in. A clock duty error e would give a quadrature error of e x 180 deg, so a
loop holds the lines 90 deg apart. Two Gilbert XORs, I under Q in one and
Q under I in the other, sense the phase between the lines at the quads'
gates on one pair of large res_high_po loads, so that neither line has the
faster path. A fully differential folded-cascode integrator turns the
detector's mean output into the trim voltage vtp - vtn, and a native trim
pair injects up to 24 uA of offset current at the clock buffer's first
stage, whose 150 ps output pole turns the current into time. While rst_n
is low the integrator's outputs are shorted, so the loop always starts
from the same state. The line drivers (520 uA into 840 ohm each) stand at
the quads. The generator is a schematic.

The quadrature error D is the lead of the fundamental of v(lo_qp) -
v(lo_qn) over that of v(lo_ip) - v(lo_in), less 90 deg, at the quads'
gates. Bench ``quadgen`` drives the generator with both quads as its load,
their tails fed from the bench, from rst_n at one input duty and then
steps the duty to the other. Bench ``quadgen_startup`` ramps the supply,
both references and the input over 1 us with rst_n following the supply.
The worst figures below are from the CI run of commit 5d83712, with the
generator and the quads of bench ``quadgen`` as schematics and the core of
``sweep_gen`` extracted. At typical D locks to +0.051 deg from 45 % duty
and -0.043 deg from 55 %, and reads -0.042 and +0.050 deg after the step to
the other duty.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Worst
   * - Quadrature error D
     - 500 MHz input, 45 and 55 % duty
     - 1.0 deg (budget 0.5)
     - 0.108 deg (ss, 1.62 V, 85 C, res and cap low)
   * - Quadrature error D
     - 400 and 800 MHz input
     - 1.0 deg
     - 0.068 deg (ff, 1.98 V, 85 C, 400 MHz)
   * - Quadrature error D, mean +/- 3 sigma, 30 seeds
     - ss, 1.62 V, -40 C
     - 1.0 deg (budget 0.5)
     - -0.582 to 0.755 deg
   * - Lock time from rst_n to 0.1 deg
     - 500 MHz input, 45 and 55 % duty
     - 250 ns (budget 150)
     - 180 ns (ss, 1.62 V, 85 C, res and cap low)
   * - Overshoot after a 45 to 55 % duty step
     - 500 MHz input
     - 20 %
     - 5.9 % (ss, 1.62 V, -40 C), 16.2 % at 800 MHz
   * - 10-90 % edge at the quads' gates
     - 500 MHz input
     - 150 ps
     - 151.6 ps (ss, 1.62 V, 85 C), not met
   * - Generator power
     - typical, 500 MHz input
     - 3.3 mW (budget 2.5)
     - 3.10 mW
   * - Start-up, D within 0.1 deg of final
     - 1 us supply ramp
     - 2 us
     - 1.22 us (ss, 1.62 V, -40 C), locked to 0.062 deg
   * - Maximum phase error at 250 MHz, donvec_top_gen
     - typical, from rst_n with 250 ns of lock
     - 1.0 deg
     - 0.227 deg, 16 codes, 7.44 mW in all

D against time from rst_n at typical, from 45 and from 55 % input duty,
with the duty stepped to the other value after lock:

.. image:: plots/quadgen_lock.png

Layout
------

The whole signal path is drawn as donvec_core by ``layout/donvec_core.py``
(``make layout``), 68.7 x 106.1 um. The arrays (``layout/donvec_dac.py``)
are a 3 x 9 array of units inside a ring of dummy units, 68.7 x 76.9 um,
with the groups of 5, 4 and 3 units centred on the array's centre and I
and Q point mirrors of each other. The two quads stand beside the arrays'
bottom row as mirror images about the core's axis, and the output stage is
centred on that axis below them. donvec_core passes DRC in the kit's
KLayout deck and in Magic's full rules and matches its schematic in netgen
(``signoff/donvec_core.toml``). In it and in the arrays alone, psdm and
nsdm enclose every diffusion and tap that they cover by 0.125 um but at
butting junctions (``tests/test_implants.py``), and no capacitor straddles
nwell, diff, tap, poly, li1 or met1, the kit's rule capm.10
(``tests/test_capm.py``); ``make test`` runs both, and the kit's KLayout
deck that the sign-off command runs has neither rule. Every bench
simulates its extracted netlist, capacitance only. The arrays alone keep
their own check (``signoff/donvec_dac.toml``). The bias and the logic are
not drawn into the core, and the wiring between them and the core is
estimated from the floorplan in the README.

Extracted wiring on the signal nodes, from ``signoff extract
signoff/donvec.toml donvec_core`` (the design review gives the totals with
the devices):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - ``ip``, ``in``
     - 36.52, 33.33
   * - ``qp``, ``qn``
     - 36.59, 32.75
   * - ``outp``, ``outn``
     - 42.60, 42.59, the output stage's included
   * - ``op``, ``on``
     - 32.85, 33.16

.. image:: donvec_core_layout.png

Curves
------

The plots are made by ``make plots`` from the run folders of the sign-off
run named above. The generator's plot is from the CI run of commit
e7b7fe9, whose generator and bench are those of 5d83712.

Phase error of the 16 codes at 250 MHz at every corner, with the model's at
typical:

.. image:: plots/phase_error.png

Constellation at typical, mean rotation removed:

.. image:: plots/constellation.png

Output fundamental through squelch at typical (bench ``modes``), over one
LO cycle from each instant against the symbol before squelch, with the
edges that take and release squelch dotted and the 40 dB line dashed:

.. image:: plots/squelch.png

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

- A group moving to the dump or between tails has no line above 1.25 V
  for up to 0.19 ns at ss and sf, 1.62 V, -40 C.
- The two tails of a quad differ in total capacitance by 4.9 % (I) and
  5.9 % (Q) of their mean, against 2 %, because the arrays' own wiring
  puts more on the positive tails.
- CI takes 1660 s and 138.3 CPU minutes on 8 cores with the quadrature
  generator (commit 5d83712), within the 30 minutes and 150 CPU minutes
  allowed, but over the 15 minutes and 80 CPU minutes sought before the
  modes, the squelch and the drawn core. The same runs and time points
  took 2191 s and 152.5 CPU minutes on commit e7b7fe9 and 2520 s and
  222.3 CPU minutes on commit e9a25de, over the 150 allowed.

These figures of the quadrature generator are not met:

- The slowest 10-90 % edge at the quads' gates is 151.6 ps at ss, 1.62 V,
  85 C, against 150 ps. It is the one row of the project's own that is
  not met, so the sign-off of ``signoff/donvec.toml`` ends SIGNOFF OPEN.
- D over 30 seeds at ss, 1.62 V, -40 C reaches 0.755 deg at mean + 3
  sigma, against the generator's own 0.5 deg (the 1.0 deg row is met).
- The generator takes 3.10 mW at typical, against its own 2.5 mW (the
  3.3 mW row is met).
- The loop locks in 180 ns at ss, 1.62 V, 85 C with res and cap low,
  against the 150 ns sought (the 250 ns row is met).
- The generator is a schematic and is not drawn.

# donvec

donvec is a 16-PSK vector modulator for the IF transmit path of a SKY130
transceiver. A 4-bit symbol k selects the phase k x 22.5 deg of a 250 MHz
LO. Each of two arrays of 13 identical cascoded NMOS unit current sources
builds one vector component as a whole number of units (13, 12, 9, 5 or 0),
so the weights rest on equal units and not on device ratios. Three-way data
switches steer every unit into the positive tail, the negative tail or a
dump at vdd, which sets the sign and keeps the arrays' current constant. Two
NMOS switching quads commutate the I and Q tail currents with the quadrature
LO, res_high_po loads sum both quads, and NMOS source followers drive the
next stage. The same sixteen steering states also serve 8-PSK, QPSK and
BPSK, and a squelch dumps every unit while native switches join each quad's
tails and lift them to the summing nodes. There is no trim. The whole
signal path is drawn as one cell, donvec_core: the two unit arrays with
their data switches (donvec_dac), interleaved and common-centroid inside a
ring of dummy units, both quads against the arrays, and the output stage
with its loads, shaping capacitors, followers and sinks. Every bench
simulates its extracted netlist. A second top level, donvec_top_gen, runs
the same blocks from one 2 x LO input through an on-chip quadrature
generator, donvec_quadgen: a CML divide-by-two whose clock duty a loop
trims until the lines at the quads' gates are 90 deg apart.

```
 sym[3:0], mode[1:0], squelch, clk ---> donvec_logic ---- 24 steering lines, tie ----+
                                                                                    v
 iref ---> donvec_bias -- vbn, vbc --> donvec_dac: I array (13 units), Q array (13 units), dump to vdd
                |                         | ip, in               | qp, qn
                | vbf         lo_i ---> donvec_quad          donvec_quad <--- lo_q
                |                         +---- outp, outn -----+
                +------------------> donvec_output (loads, shaping, followers) ---> op, on

 donvec_top_gen only, in place of the lo pins:

 lo2p, lo2n ---> clock buffer (duty trim) ---> master latch ---> line driver ---> lo_qp, lo_qn
 iref_gen                  ^               \--> slave latch  ---> line driver ---> lo_ip, lo_in
                           |                                                      |
                           +--- integrator <--- quadrature detector <-------------+
```

## Floorplan

donvec_core (68.7 x 106.1 um) holds the arrays at the top, both quads
beside the arrays' bottom row and the output stage below them on the
core's axis. The cells around it are placed as the wiring estimates of
`circuit/donvec_top.sp` assume. The logic sits above the core, and each
steering line reaches the arrays' steering risers at the core's left
(I) and right (Q) edges through about 100 um of met2, which the logic's
netlist carries (`make logic`) together with the flow's own wiring. The
bias sits beside the core's top edge: `vbn` and `vbc` run about 60 um of
met2 to the bias risers (6 fF each), and `vbf` about 150 um down the
core's side to the output stage (15 fF). The LO lines enter at the quads'
outer edges, `lo_ip` and `lo_in` on the left and `lo_qp` and `lo_qn` on
the right, where the quadrature generator's line drivers will stand, and
`op` and `on` leave at the bottom edge. The dump rail of the arrays
(`vdump`) and the output stage's supply are separate nets in the core and
are joined at the top level. The followers' p-well junctions, which Magic
does not extract, are estimated there too (19 fF from each output to vdd).

## Results

Worst figure of each row over the corners of the sign-off run, from
`bash .ci/run` on a clean clone of commit 5d83712 with an empty HOME. It
ended SIGNOFF OPEN for `signoff/donvec.toml`, because the generator's
edge row is missed at one corner and stands in `signoff/pending`, and
SIGNOFF PASS for donvec_core and donvec_dac. It caught every planted fault
and took 1660 s and 138.3 CPU minutes on 8 cores. The run of commit
e7b7fe9, whose rows stood in another order, gave the same figures in 2191 s
and 152.5 CPU minutes. The rows that were there before the generator read
exactly as in the runs on commits 7ee712e and 360e5c3. The datasheet,
`doc/datasheet.rst`, gives each figure with its conditions and the model's
parameters. donvec_core, the drawn signal path, is simulated from the
netlist that Magic extracts from its layout (capacitance only). The bias is
its schematic, and the logic is its routed netlist as the kit's
sky130_fd_sc_hd transistors, with junction areas and the flow's extracted
wiring. The wiring between the cells is estimated from the floorplan
above. "Extracted" below means exactly that mix. The quadrature generator
is its schematic, and bench `quadgen` loads it with the quads as
schematics. The corners are the four
locked ones and ss_085C_1v62_rlow (ss, 1.62 V, 85 C with res and cap low),
which ``signoff/donvec.toml`` adds because the fundamental is least there.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| function_tt, function: codes within 11.25 deg at 250 MHz | at least 16 | 16 codes | every corner | extracted |
| dc_phase_error_tt: maximum phase error, test mode at DC | at most 1.2 deg | 0.183 deg | tt_027C_1v80 | extracted |
| phase_error_250m: maximum phase error at 250 MHz | at most 3.0 deg | 0.204 deg | tt_027C_1v80 | extracted |
| dc_phase_error_mc: mean + 3 sigma of the DC maximum phase error, 30 seeds | at most 2.0 deg | 0.662 deg | ss_n40C_1v62 | extracted |
| amplitude_spread_250m: amplitude spread over the codes | at most 0.6 dB | 0.319 dB | ss_n40C_1v62 | extracted |
| fundamental_45: differential fundamental at the 45 deg code | at least 300 mVpp | 461 mVpp | ss_n40C_1v62 | extracted |
| settling: phase 10 ns after the clock edge against its final value | at most 2 deg | 0.097 deg | tt_027C_1v80 | extracted |
| power_tt: supply power over the sweep | at most 6 mW | 4.35 mW | tt_027C_1v80 | extracted |
| model_agreement: model against transistors, absolute phase of each code | at most 0.3 deg | 0.077 deg | tt_027C_1v80 | model and extracted |
| logic_bench, logic_reset: testbench failures, unknown bits after reset | 0, 0 | 0, 0 | RTL and routed netlist | Icarus |
| logic_route: routing violations | 0 | 0 | slow and fast | routed logic |
| logic_setup_slack, logic_hold_slack: at 50 MHz, 5 % derate | at least 0 ns | 0.186 ns, 0.333 ns | slow, fast | routed logic |
| phase_error_400m (stretch): maximum phase error at 400 MHz | at most 2.0 deg | 0.342 deg | ff_085C_1v98 | extracted |
| model_yield (stretch): draws under 2.5 deg, 3 samples | at least 99 % | 100 % | ss_n40C_1v62 | model |
| fundamental_45_res_low: fundamental at the 45 deg code, low resistor corner | at least 300 mVpp | 393 mVpp | ss_085C_1v62_rlow | extracted |
| tail_headroom: lowest quad tail voltage over the sweep | at least 0.55 V | 0.602 V | ss_n40C_1v62 | extracted |
| output_level: lowest level of op and on over the sweep | at least 0.35 V | 0.440 V | ss_n40C_1v62 | extracted |
| bias_startup: unit current within 1 % after a 1 us ramp of supply and reference | at most 2 us | 1.063 us | ff_085C_1v98 | extracted |
| model_lag_spread: fitted quad lag from 5 to 13 units (bench quad) | at most 1.0 deg | 0.786 deg | tt_027C_1v80 | model fit |
| modes_8psk, modes_qpsk, modes_bpsk: symbols within 11.25 deg (bench modes) | at least 8, 4, 2 | 8, 4, 2 | tt and ss_n40C_1v62 | extracted |
| squelch_on_time: output 40 dB down after the clock edge | at most 20 ns | 2.05 ns | ss_n40C_1v62 | extracted |
| squelch_off_time: output within 0.1 dB and 2 deg of final after the clock edge | at most 20 ns | 1.40 ns | ss_n40C_1v62 | extracted |
| squelch_attenuation: 100 ns after the edge, against the 45 deg code | at least 80 dB | 113.4 dB | ff_085C_1v98 | extracted |
| squelch_attenuation_mc: the same in each of 30 seeds | at least 80 dB | 105.2 dB | ss_n40C_1v62, seed 15 | extracted |
| dac_dc_phase_error: DC phase error of the drawn arrays alone (``signoff/donvec_dac.toml``) | at most 0.4 deg | 0.207 deg | ss_085C_1v62 | extracted |
| core_phase_error: phase error at 250 MHz of the drawn core alone, steering from the bench (``signoff/donvec_core.toml``) | at most 3.0 deg | 0.234 deg | tt_027C_1v80 | extracted |
| quadgen_error: quadrature error D at the quads' gates, 500 MHz input, 45 and 55 % duty (bench quadgen) | at most 1.0 deg | 0.108 deg | ss_085C_1v62_rlow | generator schematic |
| quadgen_error_range: D at 400 and 800 MHz input | at most 1.0 deg | 0.068 deg | ff_085C_1v98, 400 MHz | generator schematic |
| quadgen_error_mc, quadgen_error_mc_after: signed D, mean -/+ 3 sigma, 30 seeds | -1.0 to 1.0 deg | -0.582 to 0.755 deg | ss_n40C_1v62 | generator schematic |
| quadgen_lock: D within 0.1 deg of its locked value after rst_n | at most 250 ns | 180 ns | ss_085C_1v62_rlow | generator schematic |
| quadgen_overshoot: D past its final value after a 45 to 55 % duty step | at most 20 % | 5.9 % | ss_n40C_1v62 | generator schematic |
| quadgen_edge: slowest 10-90 % edge at the quads' gates | at most 150 ps | 151.6 ps, missed | ss_085C_1v62 | generator schematic |
| quadgen_power: generator supply power | at most 3.3 mW | 3.10 mW | tt_027C_1v80 | generator schematic |
| quadgen_startup, quadgen_startup_locked: D settled after a 1 us supply ramp, and the value it settles to | at most 2 us, within 1 deg | 1.22 us, 0.062 deg | ss_n40C_1v62, ff_085C_1v98 | generator schematic |
| function_gen, phase_error_gen: the sweep on donvec_top_gen, from rst_n with 250 ns of lock | 16 codes, at most 1.0 deg | 16, 0.227 deg | tt_027C_1v80 | extracted, generator schematic |

The rows from fundamental_45_res_low on are the project's own, from the
architecture's headroom, start-up, output-level, switching-skew, modes and
squelch budgets and from the schematic figure of the arrays. The modes and
the squelch times are judged at typical and at ss, 1.62 V, -40 C, where the
logic is slowest, because the sixteen steering states that every mode uses
are judged at every corner by the sweep. The model is judged on each
code's absolute phase with no mean rotation taken off, against the sixteen
codes held static on the same netlist. Every planted fault was caught in
that run. Shaping capacitors of four times the area, drawn and entered,
take the 45 deg fundamental to 213 mVpp. Quad switches drawn and entered
4 um wide in place of 12 take the fitted lag spread to 1.20 deg. Squelch
switches drawn without their native layers and entered as nfet_01v8 leave
the output only 58.8 to 61.9 dB down. A reset that clears the dump lines
gives 64 testbench failures and BPSK taken from sym[3] gives 145 (both on
the RTL, whose faults rerun no flow). A unit of the arrays wired to the
wrong steering group and quad Q's LO lines pinned the wrong way round at
the core's edge both fail LVS. The three faults of the drawn blocks change
the layout script and the schematic alike, so LVS passes and the row
catches them.

The rows from quadgen_error on are the project's own, from the
architecture's budgets for the quadrature generator. The stretch rows
quadgen_error_goal, quadgen_lock_goal and quadgen_power_goal hold the
generator to its own tighter budgets and gate nothing. The planted fault
that exchanges the integrator's inputs runs the trim to its end, and D
reads 27.3 to 39.1 deg over the five corners.

What is not met stands in `signoff/pending`: the generator's slowest line
edge (151.6 ps at ss, 1.62 V, 85 C against 150 ps), its budgets for D over
the seeds (0.755 deg against 0.5), power (3.10 mW against 2.5) and lock
(180 ns against 150), its layout, the brief gap in a group's path during a
transition, the match of the two tails of a quad (4.9 and 5.9 % apart
against 2 %, from the arrays' own wiring), and the CI cost against the
15 minutes and 80 CPU minutes sought before the modes (1660 s and 138.3
CPU minutes in this run, within the 30 minutes and 150 CPU minutes
allowed with the generator, but 2520 s and 222.3 CPU minutes, over both,
with the same time points in the run of commit e9a25de).

### Cost of CI

`.ci/run` prints the CPU time of everything it ran beside its wall time.
The table gives each bench's accepted time points and the CPU time of its
transient analyses in the CI run of commit 5d83712, from the table that
`python3 tools/bench_cost.py --runs build/signoff` prints from the run
folders, with each folder named here by what made it. The command benches
log the CPU time of each simulation they run. Netlist set-up before each
analysis, the routed flow (run once, by `make logic`), pytest and the
layout checks make up the rest of the 138.3 CPU minutes. The same benches
and time points took 152.5 CPU minutes in the run of commit e7b7fe9,
130.2 in that of commit 331538e and 222.3 in that of commit e9a25de, so
the figures move with the machine's load, by up to 2.75 times a bench.
The generator's benches (quadgen,
quadgen_startup, sweep_gen and the loop-sign fault) took 1960 of the 7114
transient CPU seconds, 32.7 CPU minutes against the 50 allowed. The rows
of the sweep on donvec_top_gen stand first among the project's own, so
that its single run of about 10 CPU minutes starts with the others and
does not hold up the end of the run. A whole-circuit bench costs about
36 ms of one core for each accepted time point in the sweep on
donvec_top_gen, and bench quadgen about 1 ms with the generator and two
quads alone.

| Configuration | Bench | Runs | Time points a run | CPU s |
|---|---|---|---|---|
| donvec | bias | 5 | not printed | not printed |
| donvec | dc_test | 31 | 668 to 771 | 1368 |
| donvec | model | 1 | not printed | 139 |
| donvec | model_yield | 3 | not printed | 169 |
| donvec | modes | 2 | 6,085 to 6,145 | 410 |
| donvec | phase | 2 | 1,156 to 1,171 | 81 |
| donvec | quad | 1 | not printed | 46 |
| donvec | quadgen | 44 | 26,991 to 30,412 | 1017 |
| donvec | quadgen_startup | 3 | 61,618 | 148 |
| donvec | squelch | 35 | 1,436 to 1,579 | 187 |
| donvec | sweep | 5 | 5,937 to 6,044 | 1068 |
| donvec | sweep at 400 MHz | 5 | 7,108 to 7,193 | 1409 |
| donvec | sweep_gen | 1 | 16,048 | 576 |
| donvec.sim.phase | phase | 2 | 1,162 to 1,163 | 86 |
| donvec/faults/output_shaping_cap/run | phase | 1 | 1,156 | 32 |
| donvec/faults/quad_narrow_switches/run | quad | 1 | not printed | 40 |
| donvec/faults/quadgen_loop_sign/run | quadgen | 10 | 28,035 to 28,036 | 219 |
| donvec/faults/squelch_switches_not_native/run | squelch | 5 | 1,446 to 1,450 | 26 |
| donvec_core | core | 5 | 2,689 to 2,701 | 94 |
| donvec_dac | dac_dc | 4 | not printed | not printed |
| all | | 166 | | 7114 |

The whole-circuit decks are cheap in three ways. The netlist writer folds
the identical parallel fingers of every kit cell into one device, so the
24 ``buf_12`` port buffers cost 6 devices each rather than 32. The sweep
and phase decks cap the step at 100 ps, a fortieth of the LO period at
250 MHz, and the sweep starts its lead symbol 10 ns after reset. The DC
test sets its inputs on the LO edge, gives the LO, clock and inputs 1 ns
edges, lets the step grow to 5 ns while nothing moves, and loosens the
truncation error, since it reads settled levels. Each of these moved no
phase error by more than 0.03 deg in the runs that the decks' comments
name.
The model benches run each slice in its own ngspice, and the quad fault
reruns only bench ``quad``. Bench ``squelch`` drives the steering and the
tie line from the bench, with no logic, so a seed costs about 5 CPU
seconds. The two faults of the logic rerun only bench ``logic``, whose RTL
half catches them, with no second flow run.

## Tools

The project needs `signoff`, the sign-off command installed on the machine,
besides ngspice, OpenVAF, Yosys, Icarus Verilog, OpenROAD with its flow
scripts (`$FLOW_HOME`), Magic, netgen, KLayout and Python 3 with NumPy,
pytest and gdstk (matplotlib only for the plots). `signoff run` runs the
benches at every corner and holds each figure to its limit. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which `make test` prints.

## Use

On a fresh machine, this runs the main job, the phase and amplitude of one
symbol (code 0010 at typical by default):

    make phase

It simulates the chosen code and code 0000 on the same netlist at the same
corner, and its last line gives the code's phase measured from code 0000
beside the nominal k x 22.5 deg and the difference, then the phase against
the LO source and the differential fundamental. The phase against the LO
also holds the modulator's own rotation, so the phase from code 0000 is the
one to compare with the nominal. Every phase is wrapped into (-180, 180]
deg, and with CODE=0000 the code runs once and reads 0 deg. On commit
e6d4195 (bench phase, extracted), code 0000 lies at -39.96 deg from the LO
at typical, and `make phase CODE=0101 CORNER=ss VDD=1.62 TEMP=-40` ends with

    code 0101 at ss_n40C_1v62_temp_-40.0_vdd_1.62: 112.61 deg from code 0000 (nominal 112.50 deg, off by +0.11 deg), 67.42 deg from the LO, fundamental 408.3 mVpp

This builds everything from source and passes the tests (pytest, then
`signoff run` on each configuration in `signoff/`):

    make test

| Target | Does |
|---|---|
| `make logic` | runs the stock OpenROAD flow on `rtl/donvec_logic.sv` (sky130hd, about 3 minutes) and writes the routed netlist as `build/donvec_logic.v`, and as `build/donvec_logic.spice` with junction areas, the flow's extracted wiring and the wire to the arrays |
| `make model` | compiles `model/donvec_model.va` with OpenVAF into `build/donvec_model.osdi` |
| `make logic_bench` | the logic's self-checking testbench and reset test in Icarus, on the RTL and the routed netlist |
| `make flow` | the routed flow alone, and its figures from `build/flow/figures.txt`, which bench `flow` reads |
| `make layout` | draws donvec_dac and donvec_core into `build/layout/` |
| `make tables` | gm/ID, fT and Cgg/gm tables of nfet_01v8 and pfet_01v8 in `build/tables/` |
| `make phase CODE=0101 CORNER=ss VDD=1.62 TEMP=-40` | one symbol's phase from code 0000 and from the LO, and its amplitude |
| `make sweep CORNER=all` | all sixteen codes at 250 MHz (and at 400 MHz) at every corner |
| `make sweep_gen CORNER=all F_LO=400e6` | bench sweep on donvec_top_gen with its quadrature generator, from rst_n with 250 ns of lock, at every corner, at F_LO of 250e6 (default) or 400e6, into `build/sweep_gen/` (about 9 CPU minutes a run, only typical at 250 MHz runs in CI) |
| `make mc` | the DC test-mode run over 30 fixed mismatch seeds at ss, 1.62 V, -40 C |
| `make core_mc` | bench core, the core alone with its steering driven from the bench, over the same 30 seeds, against 0.8 deg for mean + 3 sigma (about 5 CPU minutes, never run by CI) |
| `make tester` | the tester's phase table at one corner |
| `make gap` | the one-hot gap of every steering group at ss and sf, -40 C, 1.62 V, into `build/gap.txt` (about 5 CPU minutes a corner, never run by CI) |
| `make crossings JOBS=6` | the block benches, the sweep and the phase of codes 0 and 2 at the ten crossed corners of `signoff/crossed/donvec_crossed.toml`, into `build/crossings/` (about 100 CPU minutes, never run by CI) |
| `make test` | pytest, `signoff run` on every configuration, then `signoff/pending` |
| `make plots` | the datasheet's plots in `doc/plots/` from the run folders of the last `make test`, and the layout picture |

CORNER takes tt, ss, ff, all or a corner name of `signoff/donvec.toml`.
The plots and the layout picture are generated files, made by `make plots`.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit per block (the quadrature generator's three blocks in `donvec_qg_*.sp`), and `donvec_top.sp` and `donvec_top_gen.sp`, which wire them for the benches |
| `rtl/` | the steering logic |
| `flow/` | the stock flow's configuration, constraints and run script for the logic |
| `model/` | the Verilog-A model |
| `layout/` | the gdstk scripts that draw the arrays (donvec_dac), one switching quad, the output stage and donvec_core, which places them |
| `benches/` | ngspice decks run by `signoff`: the whole-circuit sweep, phase, DC test and modes, the squelch bench, the block benches on the drawn core (bias, quad, output, units), the bench of the core alone (core), the DC bench of the drawn arrays, the gap bench of the logic, the quadrature generator's benches (quadgen, quadgen_startup) and the sweep on donvec_top_gen (sweep_gen); the logic's testbenches in `benches/logic/` |
| `donvec/` | phase measurement, the tester routine, the benches' post scripts (the generator's in `quadgen.py`), the line of `make phase`, and the model's fit, runs and yield |
| `tools/` | the gm/ID table sweep, the kit-cell netlist writer, the plot script and the bench cost table |
| `signoff/` | the sign-off configurations (the whole modulator, the drawn core alone and the drawn arrays alone), the 30-seed run of the core in `signoff/mismatch/`, the locked limits, the pending list, and the crossed corners for design work |
| `tests/` | pytest known-answer tests of the measurements, the implant enclosure of the drawn cells' diffusion and tap (`test_implants.py`), the capacitors' capm.10 (`test_capm.py`), and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, design failures, the plots and the layout picture |

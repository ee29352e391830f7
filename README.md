# donvec

donvec is a 16-PSK vector modulator for the IF transmit path of a SKY130
transceiver. A 4-bit symbol k selects the phase k x 22.5 deg of a 250 MHz
LO. Each of two arrays of 13 identical cascoded NMOS unit current sources
builds one vector component as a whole number of units (13, 12, 9, 5 or 0),
so the weights rest on equal units and not on device ratios. Three-way data
switches steer every unit into the positive tail, the negative tail or a
dump at vdd, which sets the sign and keeps the supply current constant. Two
NMOS switching quads commutate the I and Q tail currents with the quadrature
LO, res_high_po loads sum both quads, and NMOS source followers drive the
next stage. There is no trim. The two unit arrays with their data switches
(donvec_dac) are drawn, interleaved and common-centroid inside a ring of
dummy units, and every bench simulates their extracted netlist.

```
 sym[3:0], clk ---> donvec_logic ---- 24 steering lines ----+
                                                            v
 iref ---> donvec_bias -- vbn, vbc --> donvec_dac: I array (13 units), Q array (13 units), dump to vdd
                |                         | ip, in               | qp, qn
                | vbf         lo_i ---> donvec_quad          donvec_quad <--- lo_q
                |                         +---- outp, outn -----+
                +------------------> donvec_output (loads, shaping, followers) ---> op, on
```

## Results

Worst figure of each row over the corners of the sign-off run. donvec_dac,
the drawn core, is simulated from the netlist that Magic extracts from its
layout (capacitance only). The bias, quads and output stage are schematics
with estimated wire loads, and the logic is the kit's sky130_fd_sc_hd
transistors. "Extracted" below means exactly that mix. The corners are the
four locked ones and ss_085C_1v62_rlow (ss, 1.62 V, 85 C with res and cap
low), which ``signoff/donvec.toml`` adds because the fundamental is least
there.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| function_tt: codes within 11.25 deg at 250 MHz, typical | at least 16 | 16 codes | tt_027C_1v80 | extracted |
| function: codes within 11.25 deg at 250 MHz, every corner | at least 16 | 16 codes | every corner | extracted |
| dc_phase_error_tt: maximum phase error, test mode at DC | at most 1.2 deg | 0.258 deg | tt_027C_1v80 | extracted |
| phase_error_250m: maximum phase error at 250 MHz | at most 3.0 deg | 0.195 deg | ss_n40C_1v62 | extracted |
| dc_phase_error_mc: mean + 3 sigma of the DC maximum phase error, 30 seeds | at most 2.0 deg | 0.633 deg | ss_n40C_1v62 | extracted |
| amplitude_spread_250m: amplitude spread over the codes | at most 0.6 dB | 0.357 dB | ss_085C_1v62 | extracted |
| fundamental_45: differential fundamental at the 45 deg code | at least 300 mVpp | 372 mVpp | ss_n40C_1v62 | extracted |
| settling: phase 10 ns after the clock edge against its final value | at most 2 deg | 0.048 deg | ss_n40C_1v62 | extracted |
| power_tt: supply power over the sweep | at most 6 mW | 3.42 mW | tt_027C_1v80 | extracted |
| model_agreement: model against transistors, each code | at most 0.3 deg | not measured | | model not built |
| logic_bench, logic_reset | 0 failures, 0 unknown bits | not measured | | logic bench not built |
| logic_route, logic_setup_slack, logic_hold_slack | 0 violations, slack at least 0 ns | not measured | | flow script not built |
| phase_error_400m (stretch): maximum phase error at 400 MHz | at most 2.0 deg | 0.301 deg | ff_085C_1v98 | extracted |
| model_yield (stretch) | at least 99 % | not measured | | model not built |
| fundamental_45_res_low: fundamental at the 45 deg code, low resistor corner | at least 300 mVpp | 308 mVpp | ss_085C_1v62_rlow | extracted |
| tail_headroom: lowest quad tail voltage over the sweep | at least 0.55 V | 0.591 V | ss_n40C_1v62 | extracted |
| bias_startup: unit current within 1 % after a 1 us supply ramp | at most 2 us | 1.059 us | ss_085C_1v62 | extracted |
| dac_dc_phase_error: DC phase error of the drawn arrays alone (``signoff/donvec_dac.toml``) | at most 0.4 deg | 0.305 deg | ss_085C_1v62 | extracted |

The last three rows and the DC row of the drawn arrays are the project's
own, from the architecture's headroom and start-up budgets and from the
schematic figure of the arrays. The figures come from `bash .ci/run` on a
clean clone of commit 4d57f01 with an empty HOME, which took 554 s on 8
cores and ended SIGNOFF OPEN for ``signoff/donvec.toml``, with every unmet
row in `signoff/pending`, and SIGNOFF PASS for ``signoff/donvec_dac.toml``.
There the drawn arrays pass DRC in the kit's KLayout deck and in Magic's
full rules, match their schematic in netgen, cover 5284 um2, and carry
698.5 fF of wiring. Both planted faults are caught: shaping capacitors of
four times the area take the 45 deg fundamental to 187 mVpp, and a unit
wired to the wrong steering group fails LVS.

Each simulation is one ngspice thread. In that run a 250 MHz or 400 MHz
sweep took about 3.2 minutes, a DC test-mode sample 47 s on average and
52 s at most, a phase run 32 s, the bias bench 4 s and the DC bench of the
drawn arrays 6 s. Bench `quad` takes about 23 s and bench `output` 2 s; no
row of the sign-off run uses them. The crossed corners, the quad lag against
the unit count and the drawn tail capacitances are in `doc/design_review.rst`.

## Tools

The project needs `signoff`, the sign-off command installed on the machine,
besides ngspice, Yosys, Magic, netgen, KLayout and Python 3 with NumPy,
pytest and gdstk (matplotlib only for the layout picture). `signoff run`
runs the benches at every corner and holds each figure to its limit. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which `make test`
prints.

## Use

On a fresh machine, this runs the main job, the phase and amplitude of one
symbol (code 0010 at typical by default):

    make phase

and this builds everything from source and passes the tests (pytest, then
`signoff run` on each configuration in `signoff/`):

    make test

| Target | Does |
|---|---|
| `make logic` | synthesises `rtl/donvec_logic.sv` to sky130_fd_sc_hd and writes `build/donvec_logic.spice` |
| `make layout` | draws donvec_dac into `build/layout/donvec_dac.gds` |
| `make tables` | gm/ID, fT and Cgg/gm tables of nfet_01v8 and pfet_01v8 in `build/tables/` |
| `make phase CODE=0101 CORNER=ss VDD=1.62 TEMP=-40` | one symbol's phase and amplitude |
| `make sweep CORNER=all` | all sixteen codes at 250 MHz (and at 400 MHz) at every corner |
| `make mc` | the DC test-mode run over 30 fixed mismatch seeds at ss, 1.62 V, -40 C |
| `make tester` | the tester's phase table at one corner |
| `make crossings JOBS=6` | the block benches, the sweep and the phase of codes 0 and 2 at the ten crossed corners of `signoff/crossed/donvec_crossed.toml`, into `build/crossings/` (about 100 CPU minutes, never run by CI) |
| `make test` | pytest, `signoff run` on every configuration, then `signoff/pending` |

CORNER takes tt, ss, ff, all or a corner name of `signoff/donvec.toml`.
The layout picture `doc/donvec_dac_layout.png` is drawn by
`python3 layout/donvec_dac.py build/layout/donvec_dac.gds --png doc/donvec_dac_layout.png`.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit per block, and `donvec_top.sp`, which wires them for the benches |
| `rtl/` | the steering logic and its Yosys script |
| `layout/` | the gdstk script that draws donvec_dac |
| `benches/` | ngspice decks run by `signoff`: the whole-circuit sweep, phase and DC test, the block benches (bias, quad, output) and the DC bench of the drawn arrays |
| `donvec/` | phase measurement, the tester routine and the benches' post scripts |
| `tools/` | the gm/ID table sweep and the kit-cell netlist writer |
| `signoff/` | the sign-off configurations (the whole modulator, and the drawn arrays alone), the locked limits, the pending list, and the crossed corners for design work |
| `tests/` | pytest known-answer tests of the measurements, and the planted faults in `tests/faults/` |
| `doc/` | design review, design failures and the layout picture |

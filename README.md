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
next stage. There is no trim.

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

Worst figure of each row of the specification over the corners of the
sign-off run, from the schematic (every analog block as transistors, the
logic as the kit's sky130_fd_sc_hd transistors, estimated wire loads). No
layout is drawn yet, so no figure is from an extracted netlist.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| function_tt: codes within 11.25 deg at 250 MHz, typical | at least 16 | 16 codes | tt_027C_1v80 | schematic |
| function: codes within 11.25 deg at 250 MHz, every corner | at least 16 | 16 codes | every corner | schematic |
| dc_phase_error_tt: maximum phase error, test mode at DC | at most 1.2 deg | 0.215 deg | tt_027C_1v80 | schematic |
| phase_error_250m: maximum phase error at 250 MHz | at most 3.0 deg | 0.189 deg | ss_n40C_1v62 | schematic (the specification asks for extracted, not drawn yet) |
| dc_phase_error_mc: mean + 3 sigma of the DC maximum phase error, 30 seeds | at most 2.0 deg | 0.662 deg | ss_n40C_1v62 | schematic arrays (extracted arrays not drawn yet) |
| amplitude_spread_250m: amplitude spread over the codes | at most 0.6 dB | 0.308 dB | ss_085C_1v62 | schematic |
| fundamental_45: differential fundamental at the 45 deg code | at least 300 mVpp | 376 mVpp | ss_n40C_1v62 | schematic |
| settling: phase 10 ns after the clock edge against its final value | at most 2 deg | 0.019 deg | ss_085C_1v62 | schematic |
| power_tt: supply power over the sweep | at most 6 mW | 3.47 mW | tt_027C_1v80 | schematic |
| model_agreement: model against transistors, each code | at most 0.3 deg | not measured | | model not built |
| logic_bench, logic_reset | 0 failures, 0 unknown bits | not measured | | logic bench not built |
| logic_route, logic_setup_slack, logic_hold_slack | 0 violations, slack at least 0 ns | not measured | | flow script not built |
| phase_error_400m (stretch): maximum phase error at 400 MHz | at most 2.0 deg | 0.248 deg | ff_085C_1v98 | schematic |
| model_yield (stretch) | at least 99 % | not measured | | model not built |

The figures come from the run of `make test` (`signoff run signoff/donvec.toml`)
on a clean clone of commit 6a11de3, which ended SIGNOFF OPEN with every
unmet row in `signoff/pending`. The lowest tail voltage over the sweep
(`tail_min_v`) was 0.616 V at ss_n40C_1v62 at 250 MHz and 0.568 V there at
400 MHz, against the 0.55 V that the units need. A 250 MHz sweep took about
4.6 CPU minutes, a 400 MHz sweep about 5.5 and a DC test-mode sample about
1.2. The sweep's 50 ps step limit was checked against a 20 ps limit at
typical, which moved the maximum phase error from 0.189 to 0.196 deg.

## Tools

The project needs `signoff`, the sign-off command installed on the machine,
besides ngspice, Yosys and Python 3 with NumPy and pytest. `signoff run`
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
| `make tables` | gm/ID, fT and Cgg/gm tables of nfet_01v8 and pfet_01v8 in `build/tables/` |
| `make phase CODE=0101 CORNER=ss VDD=1.62 TEMP=-40` | one symbol's phase and amplitude |
| `make sweep CORNER=all` | all sixteen codes at 250 MHz (and at 400 MHz) at every corner |
| `make mc` | the DC test-mode run over 30 fixed mismatch seeds at ss, 1.62 V, -40 C |
| `make tester` | the tester's phase table at one corner |
| `make test` | pytest, `signoff run` on every configuration, then `signoff/pending` |

CORNER takes tt, ss, ff, all or a corner name of `signoff/donvec.limits.toml`.

## Files

| Path | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit per block, and `donvec_top.sp`, which wires them for the benches |
| `rtl/` | the steering logic and its Yosys script |
| `benches/` | ngspice decks run by `signoff` |
| `donvec/` | phase measurement, the tester routine and the benches' post scripts |
| `tools/` | the gm/ID table sweep and the kit-cell netlist writer |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |

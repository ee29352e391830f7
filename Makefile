PYTHON ?= python3
SIGNOFF ?= signoff
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONFIG := signoff/donvec.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CODE ?= 0010
F_LO ?= 250e6
CORNER ?= tt
VDD ?=
TEMP ?=

corner_tt := tt_027C_1v80
corner_ss := ss_n40C_1v62
corner_ff := ff_085C_1v98
corner_all := tt_027C_1v80,ss_n40C_1v62,ss_085C_1v62,ff_085C_1v98,ss_085C_1v62_rlow
crossed := ss_n40C_1v62_rlow,ss_085C_1v62_rlow,ff_085C_1v62_rhigh,ff_n40C_1v98_rlow,sf_n40C_1v62,sf_085C_1v62,fs_n40C_1v62,fs_085C_1v62,tt_027C_1v62,tt_027C_1v98
JOBS ?= 4
comma := ,
corner_name = $(or $(corner_$(CORNER)),$(CORNER))
# /bin/sh may be dash, which has no base notation such as 2#0010
code_value = $(or $(shell $(PYTHON) -c 'import sys; print(int(sys.argv[1], 2) if len(sys.argv[1]) == 4 else "")' '$(CODE)' 2>/dev/null),\
  $(error CODE must be four binary digits, not '$(CODE)'))
conditions = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all logic layout model tables phase sweep sweep_gen mc core_mc tester logic_bench flow plots test pytest signoff crossings gap clean

all: logic layout model

ROUTED := build/flow/run/results/sky130hd/donvec_logic/base/6_final.v

# the routed netlist of the stock flow is the one that every bench simulates
logic: build/donvec_logic.spice flow

$(ROUTED): rtl/donvec_logic.sv flow/config.mk flow/donvec_logic.sdc flow/run.sh
	mkdir -p build/flow/run
	SIGNOFF_DIR=$(CURDIR)/build/flow/run bash flow/run.sh > build/flow/figures.txt

build/donvec_logic.v: $(ROUTED)
	cp $< $@

build/donvec_logic.spef: $(ROUTED)
	cp $(dir $<)6_final.spef $@

# each steering line also gets about 100 um of met2 from the logic to the arrays' steering edge
build/donvec_logic.spice: build/donvec_logic.v build/donvec_logic.spef tools/logic_netlist.py
	ln -sf $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/sky130_fd_sc_hd.lib
	TMPDIR=/tmp yosys -q -p "read_liberty -lib build/sky130_fd_sc_hd.lib; read_verilog build/donvec_logic.v; hierarchy -check -top donvec_logic; write_json build/donvec_logic.json"
	$(PYTHON) tools/logic_netlist.py build/donvec_logic.json $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@ \
	  --rename steering=steer --order "clk rst_n sym mode squelch test_en test_q steering tie" \
	  --spef build/donvec_logic.spef --output-wire 10e-15

model: build/donvec_model.osdi

build/donvec_model.osdi: model/donvec_model.va
	mkdir -p build
	openvaf -o $@ $<

layout: build/layout/donvec_dac.gds build/layout/donvec_core.gds

build/layout/donvec_dac.gds: layout/donvec_dac.py
	mkdir -p build/layout
	$(PYTHON) layout/donvec_dac.py $@

build/layout/donvec_core.gds: layout/donvec_core.py layout/donvec_quad.py layout/donvec_output.py layout/donvec_dac.py
	mkdir -p build/layout
	$(PYTHON) layout/donvec_core.py $@

tables:
	$(PYTHON) tools/tables.py

# code 0000 runs beside the chosen code, and the last line gives the code's phase from it
phase_runs := build/signoff/donvec.sim.phase
phase_codes = $(if $(filter 0,$(code_value)),0,0$(comma)$(code_value))

phase: logic layout
	$(SIGNOFF) sim $(CONFIG) phase --corner $(corner_name) --at code=$(phase_codes) $(conditions) -j 2 --out $(phase_runs)
	$(PYTHON) -m donvec.relative $(phase_runs)/spec/phase $(CODE)

sweep: logic layout
	$(SIGNOFF) sim $(CONFIG) sweep --corner $(corner_name) $(conditions)

# the sweep on donvec_top_gen with its quadrature generator, at F_LO (250e6 or 400e6); only typical at 250 MHz runs in CI
sweep_gen: logic layout
	mkdir -p build/sweep_gen
	$(SIGNOFF) sim $(CONFIG) sweep_gen --corner $(corner_name) --at f_lo=$(F_LO) $(conditions) -j 2 --out build/sweep_gen/$(F_LO) \
	  > build/sweep_gen/$(F_LO).txt; status=$$?; cat build/sweep_gen/$(F_LO).txt; exit $$status

mc: logic layout
	$(SIGNOFF) sim $(CONFIG) dc_test --corner ss_n40C_1v62 --samples 30

# the core alone over the same 30 seeds, against a 0.8 deg budget for mean + 3 sigma; never run by CI
core_mc: layout
	mkdir -p build
	$(SIGNOFF) sim signoff/mismatch/donvec_core.toml core --corner ss_n40C_1v62 --samples 30 -j 2 --out build/core_mc \
	  > build/core_mc.txt; status=$$?; cat build/core_mc.txt; exit $$status

tester: logic layout
	$(SIGNOFF) sim $(CONFIG) dc_test --corner $(corner_name) --samples 0 $(conditions)
	cat $$(ls -t $$(find build/signoff -name tester.txt) | head -n 1)

logic_bench: logic
	bash benches/logic.sh

# bench flow reads the figures of this run, the one whose netlist the benches simulate
flow: $(ROUTED)
	@cat build/flow/figures.txt

# datasheet plots from the run folders of the last make test
plots: layout
	$(PYTHON) tools/plots.py --runs build/signoff/donvec/spec --out doc/plots
	$(PYTHON) layout/donvec_dac.py build/layout/donvec_dac.gds --png doc/donvec_dac_layout.png
	$(PYTHON) layout/donvec_core.py build/layout/donvec_core.gds --png doc/donvec_core_layout.png

pytest: model
	$(PYTHON) -m pytest -q tests

signoff: logic layout model
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: logic model pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# $(1) benches, $(2) run name, $(3) more options; the figures land in build/crossings/$(2).txt
crossed_sim = $(SIGNOFF) sim signoff/crossed/donvec_crossed.toml $(1) --corner $(crossed) $(3) -j $(JOBS) \
  --out build/crossings/$(2) > build/crossings/$(2).txt; status=$$?; cat build/crossings/$(2).txt; exit $$status

crossings: logic layout
	mkdir -p build/crossings
	$(call crossed_sim,bias quad output sweep,blocks)
	$(call crossed_sim,phase,phase,--at code=0$(comma)2)

# the one-hot gap of every steering group at the slow and skewed cold corners, into build/gap.txt
gap: logic layout
	mkdir -p build
	$(SIGNOFF) sim signoff/crossed/donvec_crossed.toml gap --corner ss_n40C_1v62,sf_n40C_1v62 -j 2 --out build/gap > build/gap.txt; \
	  status=$$?; cat build/gap.txt; exit $$status

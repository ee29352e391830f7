PYTHON ?= python3
SIGNOFF ?= signoff
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONFIG := signoff/donvec.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CODE ?= 0010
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
code_value = $(shell echo $$((2#$(CODE))))
conditions = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all logic layout tables phase sweep mc tester test pytest signoff crossings clean

all: logic layout

logic: build/donvec_logic.spice

build/donvec_logic.spice: rtl/donvec_logic.sv rtl/synth.ys tools/logic_netlist.py
	mkdir -p build
	ln -sf $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/sky130_fd_sc_hd.lib
	TMPDIR=/tmp yosys -q -l build/synth.log -s rtl/synth.ys
	$(PYTHON) tools/logic_netlist.py build/donvec_logic.json $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@ --rename steering=steer

layout: build/layout/donvec_dac.gds

build/layout/donvec_dac.gds: layout/donvec_dac.py
	mkdir -p build/layout
	$(PYTHON) layout/donvec_dac.py $@

tables:
	$(PYTHON) tools/tables.py

phase: logic layout
	$(SIGNOFF) sim $(CONFIG) phase --corner $(corner_name) --at code=$(code_value) $(conditions)

sweep: logic layout
	$(SIGNOFF) sim $(CONFIG) sweep --corner $(corner_name) $(conditions)

mc: logic layout
	$(SIGNOFF) sim $(CONFIG) dc_test --corner ss_n40C_1v62 --samples 30

tester: logic layout
	$(SIGNOFF) sim $(CONFIG) dc_test --corner $(corner_name) --samples 0 $(conditions)
	cat $$(ls -t $$(find build/signoff -name tester.txt) | head -n 1)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: logic pytest signoff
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

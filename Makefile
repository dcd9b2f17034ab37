# FLOCCO build, tests and sign-off

PYTHON ?= python3
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists model layout macro test wake design-decks csource-sweep wake-1u-csource source-recovery crossings droop-rc mismatch-long signoff check clean

all: netlists model layout macro

# Python environment for the extractor, its tests and the plots
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Routed clock-ready logic. The stock OpenROAD flow runs once into build/flow, and the
# benches simulate its final netlist, fill and taps included.
FLOW_RESULTS := build/flow/results/sky130hd/flocco_ready/base
FLOW_INPUTS := rtl/flocco_ready.sv $(wildcard flow/*) flocco/flow.py

netlists: build/flocco_ready.spice

build/flow/flocco_ready.v: $(FLOW_INPUTS)
	sh flow/run.sh build/flow

build/flocco_ready.spice: build/flow/flocco_ready.v scripts/ready_spice.py | venv
	mkdir -p build/ready
	yosys -q -l build/ready/final.log -p "read_verilog $<; write_json build/ready/flocco_ready.json"
	$(PY) scripts/ready_spice.py build/ready/flocco_ready.json $@

# Verilog-A model of the ring
model: build/model/flocco.osdi

build/model/flocco.osdi: model/flocco.va
	mkdir -p build/model
	openvaf $< -o $@

# Drawn core, output stage and pd shaper, each from its own folder so that their device cells stay apart,
# and the routed ready logic
layout: build/layout/flocco_core.gds build/layout/flocco_out.gds build/layout/flocco_pd.gds build/layout/flocco_ready.gds \
  build/antenna/flocco_core.txt build/antenna/flocco_out.txt build/antenna/flocco_pd.txt build/antenna/flocco_ready.txt

build/layout/flocco_ready.gds: build/flow/flocco_ready.v
	mkdir -p build/layout
	cp $(FLOW_RESULTS)/6_final.gds $@

build/layout/flocco_core.gds: layout/flocco_core.tcl layout/draw.tcl
	rm -rf build/layout/core build/layout/flocco_core.gds
	mkdir -p build/layout/core
	cd build/layout/core && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/flocco_core.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/core/flocco_core.gds || { tail -20 build/layout/core/magic.log; echo "layout: Magic wrote no GDS of flocco_core"; exit 1; }
	cp build/layout/core/flocco_core.gds $@

build/layout/flocco_out.gds: layout/flocco_out.tcl layout/draw.tcl
	rm -rf build/layout/out build/layout/flocco_out.gds
	mkdir -p build/layout/out
	cd build/layout/out && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/flocco_out.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/out/flocco_out.gds || { tail -20 build/layout/out/magic.log; echo "layout: Magic wrote no GDS of flocco_out"; exit 1; }
	cp build/layout/out/flocco_out.gds $@

build/layout/flocco_pd.gds: layout/flocco_pd.tcl layout/draw.tcl
	rm -rf build/layout/pd build/layout/flocco_pd.gds
	mkdir -p build/layout/pd
	cd build/layout/pd && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/flocco_pd.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/pd/flocco_pd.gds || { tail -20 build/layout/pd/magic.log; echo "layout: Magic wrote no GDS of flocco_pd"; exit 1; }
	cp build/layout/pd/flocco_pd.gds $@

# Antenna check of every drawn cell: Magic's antennacheck on its GDS, which fails the build on
# a violation or when the check writes no count. The sign-off's drawn checks leave antennas
# aside, so make layout and make macro run it.
build/antenna/%.txt: build/layout/%.gds layout/antenna.tcl
	rm -rf build/antenna/$*
	mkdir -p build/antenna/$*
	cd build/antenna/$* && GDS=../../layout/$*.gds CELL=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	  ../../../layout/antenna.tcl > magic.log 2>&1 < /dev/null
	@test -s build/antenna/$*/antenna.txt || { tail -20 build/antenna/$*/magic.log; echo "antenna: the check of $* wrote no count"; exit 1; }
	@read cell count < build/antenna/$*/antenna.txt; \
	if [ "$$count" != 0 ]; then grep -A3 "Antenna violation" build/antenna/$*/magic.log; \
	  echo "antenna: $$count error shapes in $$cell"; exit 1; fi
	cp build/antenna/$*/antenna.txt $@
	@echo "antenna: $* clean"

# Whole macro: the three leaf cells placed and wired, its LEF abstract, and one flat
# schematic with the routed logic's final netlist, for the macro's LVS
MACRO_SOURCES := ip/flocco_bias.spice ip/flocco_stage.spice ip/flocco_wake.spice \
  ip/flocco_core.spice ip/flocco_out.spice ip/flocco_pd.spice build/flocco_ready.spice ip/flocco.spice
macro: build/layout/flocco.gds build/layout/flocco.lef build/macro/flocco.spice build/antenna/flocco.txt

build/layout/flocco.gds build/layout/flocco.lef &: layout/flocco.tcl layout/draw.tcl build/layout/flocco_core.gds \
  build/layout/flocco_out.gds build/layout/flocco_pd.gds build/layout/flocco_ready.gds
	rm -rf build/layout/macro build/layout/flocco.gds build/layout/flocco.lef
	mkdir -p build/layout/macro
	cp build/layout/flocco_core.gds build/layout/flocco_out.gds build/layout/flocco_pd.gds build/layout/flocco_ready.gds \
	  build/layout/macro/
	cd build/layout/macro && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/flocco.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/macro/flocco.gds -a -s build/layout/macro/flocco.lef || { tail -20 build/layout/macro/magic.log; echo "macro: Magic wrote no GDS or LEF of flocco"; exit 1; }
	cp build/layout/macro/flocco.gds build/layout/macro/flocco.lef build/layout/

build/macro/flocco.spice: $(MACRO_SOURCES)
	mkdir -p build/macro
	{ echo "* FLOCCO macro, flat for LVS. Generated by make from ip/ and the routed logic, do not edit."; \
	  for file in $(MACRO_SOURCES); do \
	    sed -e '/^\.include/d' $$file; \
	  done; } > $@

doc/layout_macro.png: build/layout/flocco.gds scripts/layout_plot.py | venv
	$(PY) scripts/layout_plot.py --cell flocco $< $@

doc/layout.png: build/layout/flocco_core.gds scripts/layout_plot.py | venv
	$(PY) scripts/layout_plot.py $< $@

doc/layout_out.png: build/layout/flocco_out.gds scripts/layout_plot.py | venv
	$(PY) scripts/layout_plot.py --cell flocco_out $< $@

# Datasheet curves and results from a sign-off run. MODEL_RUN can name another run of the
# model bench, for example: make datasheet MODEL_RUN=build/signoff/dev-model/spec/model
DATASHEET_RUN ?= build/signoff/flocco
MODEL_RUN ?= $(DATASHEET_RUN)/spec/model
PINS_RUN ?= build/signoff/pins
.PHONY: datasheet
datasheet: model venv
	mkdir -p build/datasheet
	$(PY) -m flocco.model_curve $(MODEL_RUN) build/datasheet/model_curve.csv.new
	mv build/datasheet/model_curve.csv.new build/datasheet/model_curve.csv
	$(PY) scripts/datasheet.py --run $(DATASHEET_RUN) --model-run $(MODEL_RUN) --pins-run $(PINS_RUN) \
	  --model-curve build/datasheet/model_curve.csv

# Per-corner wrappers of the whole-macro model from a run of the macro_model bench, for example:
# make macro-model-corners MACRO_MODEL_RUN=build/signoff/flocco.sim.macro_model
MACRO_MODEL_RUN ?= $(DATASHEET_RUN)
.PHONY: macro-model-corners
macro-model-corners: venv
	$(PY) -m flocco.macro_model_corners $(MACRO_MODEL_RUN) model/flocco_macro_corners.spice.new
	mv model/flocco_macro_corners.spice.new model/flocco_macro_corners.spice

test: venv
	$(PY) -m pytest -q tests

# Main job: the whole macro waking at 16 uA, typical corner
wake: all venv
	signoff sim signoff/flocco.toml wake --corner typical

# The flow again, whether or not its sources changed
.PHONY: flow
flow:
	sh flow/run.sh build/flow

# Kit includes of the design decks, from $PDK_ROOT. The decks under design/ run from
# build/design, for example: cd build/design && ngspice -b ../../design/core_trip.sp
design-decks: netlists
	$(PYTHON) design/kit_decks.py build/design

# Wake bench against the bench source's capacitance, at every corner. Failing rows are
# part of the record, so the target fails only when signoff cannot run.
csource-sweep: all venv
	mkdir -p build
	signoff sim signoff/flocco.toml wake -j 2 --out build/signoff/csource-sweep \
	  --corner typical,slow_cold,fast_hot --at csource=1p,2p,5p,10p \
	  > build/csource-sweep.txt 2>&1; status=$$?; cat build/csource-sweep.txt; exit $$status

# First clk periods at 1 uA with a large source, with the ideal and the transistor source, on
# the extracted core, whose drawn timer sets the wake-up window. Figures are recorded in
# doc/notes/wake-charge-path.rst, failures too.
wake-1u-csource: all venv
	mkdir -p build
	signoff sim signoff/flocco.toml wake_1u -j 4 --out build/signoff/wake-1u-csource \
	  --corner typical,slow_cold,fast_hot --at csource=5p,10p --at tsource=0,1 \
	  > build/wake-1u-csource.txt 2>&1; status=$$?; cat build/wake-1u-csource.txt; exit $$status

# Recovery of the transistor control source after a wake at 1, 16 and 32 uA, on the extracted
# core. Figures are recorded in doc/notes/transistor-source.rst.
source-recovery: all venv
	mkdir -p build
	{ signoff sim signoff/flocco.toml wake -j 4 --out build/signoff/source-recovery \
	    --corner typical,slow_cold,fast_hot --at control=16u,32u --at tsource=1 && \
	  signoff sim signoff/flocco.toml wake_1u -j 4 --out build/signoff/source-recovery-1u \
	    --corner typical,slow_cold,fast_hot --at tsource=1; } \
	  > build/source-recovery.txt 2>&1; status=$$?; cat build/source-recovery.txt; exit $$status

# The controller example at 1 uA, outside CI, because its sequence lasts about 64 us there and
# takes 16 to 20 minutes a corner
.PHONY: controller-1u
controller-1u: all venv
	mkdir -p build
	signoff sim signoff/flocco.toml controller -j 3 --out build/signoff/controller-1u \
	  --corner typical,slow_cold,fast_hot --at control=1u \
	  > build/controller-1u.txt 2>&1; status=$$?; cat build/controller-1u.txt; exit $$status

# Thresholds and capacitance of the pd input at every corner, for the datasheet's pin table
.PHONY: pins
pins: all venv
	signoff sim signoff/flocco.toml pins -j 3 --corner typical,slow_cold,fast_hot --out $(PINS_RUN)

# Each block's shortest benches at the crossings of the specification's ranges, outside CI.
# The figures are recorded in doc/notes/crossings.rst, failures too.
crossings: all venv
	signoff run design/crossings.toml --only spec -j 4

# The vddl droop rows with the output stage's wiring resistance extracted, at every corner
.PHONY: droop-rc
droop-rc: all venv
	signoff run design/droop_rc.toml --only spec -j 3

# Mismatch at typical with 200 samples, outside CI, on the extracted core like the row itself
mismatch-long: all venv
	signoff sim signoff/flocco.toml mismatch -j 6 --corner typical --samples 200 \
	  --out build/signoff/mismatch-long

# Every configuration in signoff/. The drawn cells' configurations take a few minutes each,
# so they run one after another beside the main configuration, and their output follows its
# own. The main configuration gets every core too, so that no core idles once the side runs
# are done.
SIGNOFF_MAIN := signoff/flocco.toml
SIGNOFF_SIDE := $(filter-out $(SIGNOFF_MAIN) %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_CORES ?= $(shell nproc)
signoff: all venv
	@mkdir -p build/signoff-logs
	@main_cores=$(SIGNOFF_CORES); \
	( side_status=0; for config in $(SIGNOFF_SIDE); do \
	    signoff run $$config -j 1 > build/signoff-logs/$$(basename $$config .toml).log 2>&1 || side_status=1; \
	  done; exit $$side_status ) & side=$$!; \
	status=0; echo "== signoff run $(SIGNOFF_MAIN)"; \
	signoff run $(SIGNOFF_MAIN) -j $$main_cores || status=1; \
	wait $$side || status=1; \
	for config in $(SIGNOFF_SIDE); do \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; exit $$status

check: all test signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build

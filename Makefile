# FLOCCO build, tests and sign-off

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists test wake signoff check clean

all: netlists

# Python environment for the extractor, its tests and the plots
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Synthesised clock-ready logic
netlists: build/flocco_ready.spice

build/flocco_ready.spice: rtl/flocco_ready.sv scripts/synth_ready.tcl scripts/ready_spice.py | venv
	mkdir -p build/ready
	TMPDIR=/tmp yosys -q -l build/ready/synth.log -c scripts/synth_ready.tcl
	$(PY) scripts/ready_spice.py build/ready/flocco_ready.json $@

test: venv
	$(PY) -m pytest -q tests

# Main job: the whole macro waking at 16 uA, typical corner
wake: all venv
	signoff sim signoff/flocco.toml wake --corner typical

signoff: all venv
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: all test signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build

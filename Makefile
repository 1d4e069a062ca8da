# ------------------------------------------------------------------------------
# Makefile    KARTO build, benches and checks
# ------------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= $(PYTHON)
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
SIGNOFF ?= signoff
CONFIG  := signoff/karto.toml

export FLOW_HOME

.PHONY: all setup main build check test signoff flow pdsw-ron ctrl-smoke sweeps crossings mismatch trim_sweep plots layout clean

all: main

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

setup:
	scripts/setup

build: setup build/karto_ctrl.vvp build/karto_ota.osdi

build/karto_ctrl.vvp: rtl/karto_ctrl.sv | setup
	mkdir -p build
	iverilog -g2012 -o $@ $<

build/karto_ota.osdi: models/karto_ota.va | setup
	mkdir -p build
	openvaf $< -o $@

# drawn core, never committed
layout: build/karto_core.gds

build/karto_core.gds: layout/karto_core.py | setup
	mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/karto_core.py

# ------------------------------------------------------------------------------
# Main job: the whole circuit at the typical corner
# ------------------------------------------------------------------------------

# The whole bench simulates the extraction of the drawn core.
main: build layout
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: test signoff

test: build
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: build layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/karto_core.toml
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

# switch on-resistance at the slow cold corner, where it is worst
pdsw-ron: build
	$(SIGNOFF) sim $(CONFIG) pdsw_ron --corner ss_cold

ctrl-smoke: build
	$(SIGNOFF) sim $(CONFIG) ctrl_smoke --corner tt

# routed test register, in build/flow
flow: setup
	$(PYTHON) benches/flow.py

# recorded in doc/ by scripts/record_runs.py
JOBS ?= 4

sweeps: build layout
	$(PYTHON) scripts/record_runs.py sweeps -j $(JOBS)

crossings: build layout
	$(PYTHON) scripts/record_runs.py crossings -j $(JOBS)

mismatch: build layout
	$(PYTHON) scripts/record_runs.py mismatch -j $(JOBS)

# the tester's procedure on the model over rppd sheet resistance and corners
trim_sweep: build layout
	$(PYTHON) scripts/record_runs.py trim_sweep -j $(JOBS)

# ------------------------------------------------------------------------------
# Datasheet plots in doc/plots, from fresh runs at tt
# ------------------------------------------------------------------------------

PLOTS ?= open_loop step_mode11 trim_code trim_sweep karto_core_layout

plots: build layout
	$(PYTHON) scripts/plots.py $(PLOTS) -j $(JOBS)

clean:
	rm -rf build spec

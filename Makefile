# ------------------------------------------------------------------------------
# Makefile    KARTO build, benches and checks
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/karto.toml

.PHONY: all main build check test signoff deck-check clean

all: main

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: build/karto_ctrl.vvp

build/karto_ctrl.vvp: rtl/karto_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Main job: the whole circuit at the typical corner
# ------------------------------------------------------------------------------

main: build
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: test signoff

test: build
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec

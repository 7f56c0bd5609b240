# Caunif: build the logic, run the calibration at typical, or run everything CI runs
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl calibration test pytest signoff pending crossings layout extracted picture

all: calibration

build/rtl/search.vvp: rtl/search_cosim.sv rtl/search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

rtl: build/rtl/search.vvp

# the gyrator core's GDS, which signoff/gyrator.toml checks and signoff/caunif.toml simulates
layout:
	$${PYTHON_EXE:-python3} layout/gyrator.py

# Magic's extraction of the core, with its identical fingers combined for simulation
extracted: layout
	$(SIGNOFF) extract signoff/gyrator.toml gyrator
	$(PYTHON) layout/combine_fingers.py build/extracted/gyrator.spice build/extracted/gyrator_combined.spice

# its picture in doc/, committed
picture: layout
	$${PYTHON_EXE:-python3} layout/picture.py

calibration: rtl extracted
	$(SIGNOFF) sim signoff/caunif.toml calibration --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl extracted
	@for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

# once, outside CI: the crossings of the ranges; misses are recorded in doc/crossings.md, not fatal
crossings: rtl extracted
	-$(SIGNOFF) run crossings/crossings.toml -v

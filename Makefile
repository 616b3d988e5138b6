# ISSAR builds, benches and tests

PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

SEQUENCER = build/rtl/whole_sequencer
GENERATED = spice/row_decoder.spice spice/bitslice.spice spice/issar.spice benches/issar_split.spice benches/issar_cores.ic

.PHONY: all setup netlists check-generated whole bench setup-time energy test signoff layout layout-png clean

all: $(SEQUENCER)

setup:
	$(PYTHON) -m pip install --quiet pytest

# typed-out netlists
netlists:
	$(PYTHON) scripts/gen_row_decoder.py
	$(PYTHON) scripts/gen_array.py

check-generated: netlists
	git diff --exit-code -- $(GENERATED)

$(SEQUENCER): rtl/trim_search.sv benches/whole_sequencer.sv tests/cases/test_sequence.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -I tests/cases -o $@ rtl/trim_search.sv benches/whole_sequencer.sv

# main job: the whole circuit at typical
whole: setup $(SEQUENCER)
	signoff sim signoff/issar.toml whole --corner tt

# one bench at one corner, e.g. make bench BENCH=replica CORNER=tt
BENCH ?= replica
CORNER ?= tt
bench: $(SEQUENCER)
	signoff sim signoff/issar.toml $(BENCH) --corner $(CORNER)

# Input set-up times at the slow and fast corners, outside CI (about an hour
# of CPU each). The set-up figures have no row, so a missing one fails here.
SETUP_FIGURES = setup_ce_ns setup_we_ns setup_addr_ns setup_data_ns
setup-time:
	mkdir -p build/setup-time
	set -e; for corner in ss ff; do \
	    status=0; \
	    signoff sim benches/offline.toml setup --corner $$corner --out build/setup-time/$$corner \
	        > build/setup-time/$$corner.log 2>&1 || status=$$?; \
	    cat build/setup-time/$$corner.log; \
	    test $$status = 0; \
	    for figure in $(SETUP_FIGURES); do \
	        grep -q "$$figure=" build/setup-time/$$corner.log \
	            || { echo "setup at $$corner printed no $$figure" >&2; exit 1; }; \
	    done; \
	done

# Read energy by block group at typical, outside CI (about 6 minutes of CPU)
energy:
	signoff sim benches/offline.toml energy --corner tt

# drawn bitslice, from its Magic script into build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bitslice.tcl </dev/null
	test -s build/layout/bitslice.gds

layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/bitslice.gds doc/bitslice_layout.png

test: setup
	$(PYTHON) -m pytest -q tests

signoff: $(SEQUENCER)
	signoff run signoff/issar.toml

clean:
	rm -rf build

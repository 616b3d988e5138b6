# ISSAR builds, benches and tests

PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

SEQUENCER = build/rtl/whole_sequencer
GENERATED = spice/row_decoder.spice spice/bitslice.spice spice/issar.spice benches/issar_split.spice benches/issar_cores.ic

.PHONY: all setup netlists check-generated whole bench setup-time energy sweep-driver crossings test signoff layout layout-png clean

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

# Crossings of the specification's ranges, outside CI: each block's shortest
# bench at the four crossing corners of benches/offline.toml, and the whole
# bench at ff, -40 C, 1.98 V with WL0 and D at the driver measured over the
# back-to-back write of rows 0 and 5
CROSSINGS = ss_hot ff_cold ff_hot_low ff_high_passives
CROSSING_BENCHES = snm column decoder replica sa_offset
crossings: $(SEQUENCER)
	mkdir -p build/crossings
	failed=""; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim -j 1 benches/offline.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	        > build/crossings/$$bench.$$corner.log 2>&1 || failed="$$failed $$bench.$$corner"; \
	    head -n 1 build/crossings/$$bench.$$corner.log; \
	done; done; \
	signoff sim -j 1 benches/offline.toml whole_r3 --corner ff_cold --out build/crossings/whole_r3.ff_cold \
	    > build/crossings/whole_r3.ff_cold.log 2>&1 || failed="$$failed whole_r3.ff_cold"; \
	grep "wl0_d_gap_ns = " build/crossings/whole_r3.ff_cold/spec/whole_r3/ff_cold/post.log \
	    || failed="$$failed whole_r3.ff_cold(no wl0_d_gap_ns)"; \
	head -n 1 build/crossings/whole_r3.ff_cold.log; \
	if [ -n "$$failed" ]; then echo "crossings that failed or missed a row:$$failed (logs in build/crossings)" >&2; exit 1; fi

# wordline driver sweep of access and read energy at tt and ss, outside CI
sweep-driver:
	$(PYTHON) scripts/sweep_driver.py 2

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

# ISSAR builds, benches and tests

PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

SEQUENCER = build/rtl/whole_sequencer
GENERATED = spice/row_decoder.spice spice/bitslice.spice spice/issar.spice benches/issar_cores.ic

.PHONY: all setup netlists check-generated whole bench test signoff layout layout-png clean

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

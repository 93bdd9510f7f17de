# Nunvex build, tests and sign-off
SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup layout pictures netlists same-netlists macro check test signoff yield clean

all: setup build/sequencer.spice layout

LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

# each script draws its cell from the kit's device generators and writes build/gds/CELL.gds
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	$(MAGIC) $< </dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; exit 1; }

# the layout pictures in doc/ are committed, so rebuild them after a layout change
pictures: layout
	klayout -zz -r scripts/layout_png.py -rd gds=build/gds/column.gds -rd png=doc/column_layout.png
	klayout -zz -r scripts/layout_png.py -rd gds=build/gds/sense_amp.gds -rd png=doc/sense_amp_layout.png

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

build/sequencer.spice build/kitcells.spice &: rtl/sequencer.sv scripts/synth_sequencer.sh scripts/sequencer_spice.py yieldest/kit.py
	scripts/synth_sequencer.sh

netlists:
	python3 scripts/gen_netlists.py
	python3 benches/gen_benches.py

# the generated netlists and decks are committed, so rebuilding them must change nothing
same-netlists: netlists
	git diff --exit-code -- cells benches

macro: all
	signoff sim signoff/nunvex.toml macro --corner tt

test: all same-netlists
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

yield: all
	python3 -m yieldest.long --out doc/yield_results.rst

clean:
	rm -rf build

# Nunvex build, tests and sign-off
SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# one target a configuration, so that make -j runs them beside one another
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

.PHONY: all setup layout pictures netlists same-netlists macro check test signoff $(SIGNOFF_RUNS) yield plots model-range power-breakdown flow clean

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

# The routed sequencer. flow/run.sh works in build/flow, which the flow bench of signoff run empties
# and fills again, so its routed netlist, SPEF and DEF are copied to build/routed, and every bench's
# sequencer is written from there: the routed cells, with each routed net's wire capacitance.
FLOW_RESULTS := build/flow/results/sky130hd/sequencer/base
ROUTED := build/routed/sequencer.v build/routed/sequencer.spef build/routed/sequencer.def

$(ROUTED) &: $(wildcard rtl/*) $(wildcard flow/*)
	flow/run.sh
	@mkdir -p build/routed
	cp $(FLOW_RESULTS)/6_final.v build/routed/sequencer.v
	cp $(FLOW_RESULTS)/6_final.spef build/routed/sequencer.spef
	cp $(FLOW_RESULTS)/6_final.def build/routed/sequencer.def

build/sequencer.spice build/kitcells.spice &: $(ROUTED) scripts/synth_sequencer.sh scripts/sequencer_spice.py yieldest/kit.py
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

signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: all same-netlists
	signoff run signoff/$*.toml

# The macro's march at its slowest corner sets CI's wall time, so the tests and the two small
# configurations run beside it. Each target's output is printed whole when it ends.
check: all
	$(MAKE) --no-print-directory -j 4 --output-sync=target test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

yield: all
	python3 -m yieldest.long --out doc/yield_results.rst

# model bench at every point of the supply and temperature range, 27 runs of about 100 CPU s each
model-range: all
	python3 benches/model_range.py --workers 3

# supply current of the power bench at tt by block, written to doc/power_breakdown.rst: signoff's run
# of the deck, then two copies with an ammeter in each block's feed, with the kit cells extracted as
# signoff runs them and with the kit's plain cell netlists, side by side (about 30 CPU minutes; not in CI)
# (signoff sim exits 1 when supply_current is missed; the script reads the deck and idd_ua it left)
power-breakdown: all
	-signoff sim signoff/nunvex.toml power --corner tt --out build/power_breakdown/signoff
	python3 scripts/power_breakdown.py build/power_breakdown/signoff/spec/power/tt

# datasheet plots, each drawn from a run folder under build/plots
PLOTS := doc/read_butterfly.png doc/read_ss.png doc/yield_convergence.png doc/read_access_range.png
SNM_RUNS := build/plots/snm/spec/snm
READ_WAVES := build/plots/read/spec/read_waves/ss/read_waves.txt
YIELD_SAMPLES := $(addprefix build/yield/,write/ss/samples_write0.txt write/ss/samples_write1.txt snm/ff/samples_eye_q0.txt snm/ff/samples_eye_q1.txt)

plots: all $(PLOTS)

$(SNM_RUNS)/tt/butterfly.txt: benches/snm.sp cells/bitcell.spice
	signoff sim signoff/nunvex.toml snm --corner tt,ss,ff,fs,sf --out build/plots/snm -j 2

doc/read_butterfly.png: $(SNM_RUNS)/tt/butterfly.txt scripts/plots.py
	python3 scripts/plots.py butterfly $(SNM_RUNS) --out $@ \
	  --source "signoff sim signoff/nunvex.toml snm --corner tt,ss,ff,fs,sf (bitcell schematic)"

# the deck is replaced only when its text changes, so that an edit to the plots alone reruns no simulation
build/plots/read_waves.sp: benches/read.sp scripts/plots.py
	python3 scripts/plots.py deck --out $@.new
	cmp -s $@.new $@ && rm $@.new || mv $@.new $@

# one read run at ss, about 480 CPU s
$(READ_WAVES): build/plots/read_waves.sp scripts/plots.toml $(wildcard cells/*.spice) $(LAYOUTS) build/sequencer.spice
	signoff sim scripts/plots.toml read_waves --corner ss --out build/plots/read

doc/read_ss.png: $(READ_WAVES) scripts/plots.py
	python3 scripts/plots.py read $< --vdd 1.62 --edge-ns 60 --out $@ \
	  --source "signoff sim scripts/plots.toml read_waves --corner ss (benches/read.sp with waveforms written; extracted column and sense amplifier)"

# make yield leaves 3,000 samples a region in build/yield. Without them a run of 300 samples a
# region stands in (about 500 CPU s), and the plot's axis shows which.
$(YIELD_SAMPLES) &:
	python3 -m yieldest.long --samples 300 --sphere 0 --mc 0 --out build/plots/yield_short.rst

doc/yield_convergence.png: $(YIELD_SAMPLES) doc/yield_results.rst scripts/plots.py
	python3 scripts/plots.py yield build/yield doc/yield_results.rst --out $@ \
	  --source "sample files of python3 -m yieldest.long in build/yield, Gaussian fit from doc/yield_results.rst (make yield); bitcell schematic"

doc/read_access_range.png: doc/model_range.csv scripts/plots.py
	python3 scripts/plots.py range $< --out $@ --source "doc/model_range.csv (real-number model)"

# the sequencer through OpenROAD-flow-scripts in build/flow, with its slack and violations
flow:
	flow/run.sh

clean:
	rm -rf build

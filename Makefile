# Build and check the fuse read macro. Generated files go to build/.

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
export PDK ?= sky130A
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

CELLS := fuse_bias fuse_sense fuse_ladder fuse_switch fuse_schmitt fuse_latch fuse_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(patsubst mag/%.tcl,build/gds/%.gds,$(wildcard mag/fuse_*.tcl))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists cosim layout read test pytest signoff pending clean

all: netlists cosim layout

# LEAF NETLISTS
# xschem exits 1 with no netlist where HOME has no .xschem folder.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) --netlist_filename $(@F) $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# LAYOUTS
# Each drawn block is one Magic Tcl script, run from the project's root, which writes build/gds/CELL.gds.
layout: $(LAYOUTS)

build/gds/%.gds: mag/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< </dev/null >build/gds/$*.log 2>&1 \
	  || { tail -n 20 build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -n 20 build/gds/$*.log; echo "magic wrote no $@"; exit 1; }

# SEQUENCER FOR D_COSIM
cosim: build/fuse_seq.vvp

build/fuse_seq.vvp: rtl/fuse_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# MAIN JOB
# Reads the alternating pattern at the typical corner and prints the words and the verdict.
read: all
	signoff sim signoff/fuse_macro.toml read_pattern --corner tt
	$(PYTHON) tools/read_report.py < build/signoff/fuse_macro.sim.read_pattern/spec/read_pattern/tt/run.log

# TESTS
test: all pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole; SIGNOFF OPEN passes here, FAIL and ERROR do not.
signoff: all
	@passed=0; failed=0; \
	for config in $(CONFIGS); do \
	  if signoff run $$config; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	echo "signoff: $$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build

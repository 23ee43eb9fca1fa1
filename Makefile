# Build and check the fuse read macro. Generated files go to build/.

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
export PDK ?= sky130A
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

CELLS := fuse_bias fuse_sense fuse_ladder fuse_switch fuse_schmitt fuse_latch fuse_buf \
  fuse_bit fuse_switch_hv fuse_vppdet
TYPED_CELLS := fuse_bit fuse_switch_hv fuse_vppdet
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(patsubst mag/%.tcl,build/gds/%.gds,$(wildcard mag/fuse_*.tcl))
MERGED_CELLS := fuse_switch_hv fuse_bit
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists cosim cosim32 layout merged read test pytest signoff pending crossings worst-case-table plots clean

all: netlists cosim cosim32 layout merged

# LEAF NETLISTS
# xschem exits 1 with no netlist where HOME has no .xschem folder.
netlists: $(NETLISTS)

# Every leaf is typed out again whenever its generator changes. The bank's generators write the
# symbol too; the older leaves' symbols are drawn by hand.
$(CELLS:%=xschem/%.sch): xschem/%.sch: xschem/gen_%.py xschem/schematic.py
	cd xschem && $(PYTHON) gen_$*.py

$(TYPED_CELLS:%=xschem/%.sym): xschem/%.sym: xschem/%.sch
	@test -f $@ && touch $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) --netlist_filename $(@F) $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# LAYOUTS
# Each drawn block is one Magic Tcl script, run from the project's root, which writes build/gds/CELL.gds.
# The scripts share their drawing procedures in mag/layout_procs.tcl.
layout: $(LAYOUTS)

# The core is assembled from the leaves' GDS, and writes its LEF and strap records beside its GDS.
build/gds/fuse_read.gds: $(filter-out build/gds/fuse_read.gds,$(LAYOUTS))

# The bit places the read switch from its GDS, so the two legs hold the same drawn device.
build/gds/fuse_bit.gds: build/gds/fuse_switch_hv.gds

build/gds/%.gds: mag/%.tcl mag/layout_procs.tcl mag/cell_procs.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< </dev/null >build/gds/$*.log 2>&1 \
	  || { tail -n 20 build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -n 20 build/gds/$*.log; echo "magic wrote no $@"; exit 1; }

# MERGED EXTRACTION
merged: $(MERGED_CELLS:%=build/merged/%.spice)

# A leaf extracted with sign-off's settings but with its parallel fingers merged into one device, for the
# bank's decks, which slow down with every finger a device of its own.
build/merged/%.spice: build/gds/%.gds mag/extract_merged.tcl
	@mkdir -p $(@D) && rm -f $@
	CELL=$* magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc mag/extract_merged.tcl \
	  </dev/null >build/merged/$*.log 2>&1 || { tail -n 20 build/merged/$*.log; exit 1; }
	@test -s $@ || { tail -n 20 build/merged/$*.log; echo "magic wrote no $@"; exit 1; }

# SEQUENCER FOR D_COSIM
# rtl/fuse_seq.sv holds both tops, and ngspice's Icarus shim takes the first root it finds, so each
# build names its top.
cosim: build/fuse_seq.vvp

cosim32: build/fuse_seq32.vvp

build/fuse_seq.vvp build/fuse_seq32.vvp: build/%.vvp: rtl/fuse_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $* -o $@ $<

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
# The configurations run one after another, each on every core that signoff finds (the process's CPU
# affinity). Two at once would put more ngspice runs than cores on a 2-core machine, and each run's
# time-out is wall-clock time.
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

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges, outside CI.
# The figures, misses too, are written to doc/crossings.rst. The drawn blocks' rows are judged on
# their 30 fixed-seed mismatch samples, as in sign-off.
CROSSING_CORNERS := ss_cold_1v98,ff_hot_1v62,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot
CROSSING_CORES ?= 4
crossing_benches_fuse_macro := trip strobe fuse_stress powerdown bias_startup loop --samples 0
crossing_benches_fuse_sense := sense_trip
crossing_benches_fuse_ladder := ladder_dc
crossing_benches_fuse_schmitt := hysteresis_wc
crossing_benches_fuse_bias := bias_vtrip
crossing_benches_fuse_switch := switch_ron
crossing_benches_fuse_buf := buf_delay
crossing_benches_fuse_latch := latch_strobe
crossing_benches_fuse_bank32 := trip strobe fuse_stress powerdown bias_startup switch_hv_ron vppdet program prog_supply \
  --samples 0
bank_crossings := ss_cold_1v98_vpp36 ff_hot_1v62_vpp30 ss_rclow_cold_vpp36 ss_rclow_hot_vpp36 ff_rchigh_cold_vpp30 \
  ff_rchigh_hot_vpp30
comma := ,
crossing_corners_fuse_bank32 := $(subst $() ,$(comma),$(strip $(bank_crossings)))
CROSSING_CONFIGS := fuse_macro fuse_sense fuse_ladder fuse_schmitt fuse_bias fuse_switch fuse_buf fuse_latch fuse_bank32

crossings: all
	$(foreach config,$(CROSSING_CONFIGS),signoff sim signoff/crossings/$(config).toml $(crossing_benches_$(config)) \
	  --corner $(or $(crossing_corners_$(config)),$(CROSSING_CORNERS)) -j $(CROSSING_CORES) \
	  --out build/signoff/crossings-$(config); \
	  echo $$? > build/signoff/crossings-$(config).status;)
	$(PYTHON) tools/crossings_table.py $(foreach config,$(CROSSING_CONFIGS),signoff/crossings/$(config).toml:build/signoff/crossings-$(config)) \
	  > build/crossings.rst
	mv build/crossings.rst doc/crossings.rst

# WORST-CASE TABLE
# Outside CI. Worst-case sets and 30 fixed-seed samples of the trip and the hysteresis at the four
# outer corners, and 300 samples of the trip at ss_hot and ff_cold, where its extremes lie, then
# doc/worst_case.rst from their logs. About 70 minutes with WC_JOBS=4, most of it the 300 samples.
WC_CORNERS := ss_cold ss_hot ff_cold ff_hot
WC_OUT := build/signoff/worst-case
WC_JOBS ?= 3

worst-case-table: all
	@mkdir -p $(WC_OUT)
	for corner in $(WC_CORNERS); do \
	  signoff sim signoff/fuse_macro.toml trip_wc --corner $$corner -j 1 --out $(WC_OUT)/trip_wc-$$corner || exit 1; \
	  signoff sim signoff/fuse_schmitt.toml hysteresis_wc --corner $$corner -j 1 --out $(WC_OUT)/hysteresis_wc-$$corner || exit 1; \
	  signoff sim signoff/fuse_schmitt.toml hysteresis --corner $$corner --samples 30 -j $(WC_JOBS) --out $(WC_OUT)/hysteresis-$$corner || exit 1; \
	  signoff sim signoff/fuse_macro.toml trip --corner $$corner --samples 30 -j $(WC_JOBS) --out $(WC_OUT)/trip-$$corner || exit 1; \
	done
	for corner in ss_hot ff_cold; do \
	  signoff sim signoff/fuse_macro.toml trip --corner $$corner --samples 300 -j $(WC_JOBS) --out $(WC_OUT)/trip300-$$corner || exit 1; \
	done
	$(PYTHON) -m sector_fuse.table $(WC_OUT) $(WC_CORNERS) > build/worst_case.rst
	mv build/worst_case.rst doc/worst_case.rst

# DATASHEET RUNS AND PLOTS
# Outside CI. The trip bench over temperature at tt, ss and ff, each at its sign-off supply and poly
# corner, one read's waveforms at tt, and the read model at tt, each drawn into doc/ by its script
# from the run, then the drawn blocks and the assembled core from their GDS. The timed read near the trip at ss_cold prints
# its figures only. About 3 minutes on two cores.
PLOT_CORNERS := tt_m40c,tt_0c,tt_27c,tt_85c,tt_125c,ss_m40c,ss_0c,ss_27c,ss_85c,ss_125c,ff_m40c,ff_0c,ff_27c,ff_85c,ff_125c
PLOT_CONFIG := signoff/datasheet/trip.toml
PLOT_OUT := build/signoff/datasheet
LAYOUT_PICTURES := fuse_read:1200 fuse_sense:900 fuse_ladder:1600 fuse_schmitt:900 fuse_bias:900 fuse_switch:500 \
  fuse_buf:500 fuse_latch:700 fuse_switch_hv:500 fuse_bit:600 fuse_vppdet:800

plots: all
	signoff sim $(PLOT_CONFIG) trip --corner $(PLOT_CORNERS) --samples 0 -j 2 --out $(PLOT_OUT)-trip
	signoff sim $(PLOT_CONFIG) read_wave --corner tt --out $(PLOT_OUT)-wave
	$(PYTHON) tools/plot_trip_temperature.py $(PLOT_OUT)-trip signoff/datasheet/corners.toml doc/trip_temperature.png
	$(PYTHON) tools/plot_read_waveform.py $(PLOT_OUT)-wave doc/read_waveform.png
	signoff sim signoff/fuse_macro.toml model --corner tt --out $(PLOT_OUT)-model
	$(PYTHON) tools/plot_error_rate.py $(PLOT_OUT)-model/spec/model/tt/command.log doc/error_rate.png
	signoff sim signoff/datasheet/model.toml timed_read --corner ss_cold --out $(PLOT_OUT)-timed
	for drawn in $(LAYOUT_PICTURES); do \
	  klayout -zz -r tools/layout_png.py -rd gds=build/gds/$${drawn%:*}.gds -rd png=doc/$${drawn%:*}.png \
	    -rd width=$${drawn#*:} || exit 1; \
	done

clean:
	rm -rf build

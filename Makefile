# ------------------------------------------------------------------------------
# Makefile : alpbuf simulation, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FOLLOW  := build/signoff/alpbuf.sim.follow/spec/follow/tt
MAGIC   ?= magic
RCFILE  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout/alpbuf_input.gds
CROSSINGS := ss_cold ss_cold_vdd_high ff_hot_vdd_low ss_cold_rc_low ff_hot_rc_high \
             ss_hot_rc_low ss_hot_vdd_high_rc_low ss_cold_vdd_high_rc_low \
             tt_hot_vdd_high_rc_low ff_cold_vdd_low_rc_high ff_cold_rc_high
CROSSING_JOBS ?= 4
OFFSET_CORNERS   := tt,ss_cold,ff_hot
OFFSET_FRACTIONS := 0,0.5,1
OFFSET_SAMPLES   := 300
OFFSET_JOBS      ?= $(shell nproc)

MODEL   := build/model/alpbuf.osdi

.PHONY: model settling setup sim test check wellbias crossings datasheet offset-record layout layout-png clean

# tools and packages
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@command -v openvaf >/dev/null || { echo "error: openvaf is not on PATH"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# main job: setpoint steps at the typical corner
sim: setup layout
	$(SIGNOFF) sim signoff/alpbuf.toml follow --corner tt
	@echo "waveform: $(FOLLOW)/follow.dat (columns time, src, inp, out)"

test: setup
	$(PYTHON) -m pytest -q tests

check: test layout model
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(MAKE) --no-print-directory wellbias || status=1; \
	exit $$status

# PMOS-pair well forward bias at every corner, recorded and not judged
wellbias: setup layout
	$(SIGNOFF) sim signoff/alpbuf.toml wellbias

# shortest benches at the crossing corners, one run each, into doc/crossings.rst
# Corners run CROSSING_JOBS at a time with two ngspice jobs each. signoff sim
# exits 1 on a missed row, so its status is not used. The generator fails on
# any figure that was not measured.
crossings: setup layout
	rm -rf build/crossings
	mkdir -p build/crossings
	printf '%s\n' $(CROSSINGS) | xargs -P $(CROSSING_JOBS) -I{} sh -c \
	  '$(SIGNOFF) sim crossings/alpbuf_crossings.toml openloop gm follow startup \
	    --corner {} -j 2 --out build/crossings/{} >build/crossings/{}.log 2>&1; \
	   echo "== crossing {} done"'
	$(PYTHON) -m alpbuf_meas.crossings crossings/alpbuf_crossings.toml build/crossings \
	  doc/crossings.rst $(CROSSINGS)

# doc/datasheet.md and its curves from the last signoff run, no simulation
datasheet: setup
	$(PYTHON) -m alpbuf_meas.datasheet

# offset of every mismatch sample, into doc/records/offset_samples.csv
# signoff sim exits 1 when the offset row is missed, and the record is wanted
# then too, so its status is not used. The generator fails on any missing run.
offset-record: setup layout
	rm -rf build/offset
	$(SIGNOFF) sim signoff/alpbuf.toml offset --corner $(OFFSET_CORNERS) --samples $(OFFSET_SAMPLES) \
	  --at cm_fraction=$(OFFSET_FRACTIONS) -j $(OFFSET_JOBS) --out build/offset || true
	$(PYTHON) -m alpbuf_meas.offset_record build/offset doc/records/offset_samples.csv \
	  --corners $(OFFSET_CORNERS) --cm-fractions $(OFFSET_FRACTIONS) --samples $(OFFSET_SAMPLES)

# Verilog-A model, compiled by OpenVAF
model: $(MODEL)

$(MODEL): model/alpbuf.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# settling record of the model at the five corners, into doc/records
# The model bench misses its UGB row, so its exit status is not used. The
# record fails on any corner whose cards were not written.
SETTLING_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

settling: setup layout model
	rm -rf build/settling build/settling-model
	$(SIGNOFF) sim signoff/alpbuf.toml model --corner $(SETTLING_CORNERS) -j 5 --out build/settling-model || true
	$(PYTHON) -m alpbuf_meas.settling build/settling-model/spec/model doc/records/settling.csv \
	  --corners $(SETTLING_CORNERS)

# input stage layout from the kit's device generators
# Magic can stop on a script error and still exit 0, so the GDS is removed
# first and its absence fails the target.
layout:
	rm -f $(LAYOUT)
	$(MAGIC) -dnull -noconsole -rcfile $(RCFILE) layout/alpbuf_input.tcl </dev/null
	@test -s $(LAYOUT) || { echo "error: $(LAYOUT) was not written"; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/alpbuf_input_layout.png

clean:
	rm -rf build

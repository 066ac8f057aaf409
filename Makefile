# ------------------------------------------------------------------------------
# Makefile : alpbuf simulation, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FOLLOW  := build/signoff/alpbuf.sim.follow/spec/follow/tt

.PHONY: setup sim test check wellbias clean

# tools and packages
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# main job: setpoint steps at the typical corner
sim: setup
	$(SIGNOFF) sim signoff/alpbuf.toml follow --corner tt
	@echo "waveform: $(FOLLOW)/follow.dat (columns time, src, inp, out)"

test: setup
	$(PYTHON) -m pytest -q tests

check: test
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(MAKE) --no-print-directory wellbias || status=1; \
	exit $$status

# PMOS-pair well forward bias at every corner, recorded and not judged
wellbias: setup
	$(SIGNOFF) sim signoff/alpbuf.toml wellbias

clean:
	rm -rf build

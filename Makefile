# incilock

# Python that builds the project's own environment, and the environment's interpreter
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG := signoff/incilock.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
# Cores that this process may use, which CI may hold to two
CORES := $(shell nproc)
BENCH ?= chain_equal
CORNER ?= tt

.PHONY: all requirements demo check test signoff sim crossings crossing-lockrange crossing-mismatch lockmap tables plots layout layout-png clean logic-sim flow min-power

all: check

# Install the Python packages that the scripts import into build/venv, because a Debian Python
# refuses packages installed beside its own
requirements: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Run the chain at typical and plot clk_out against the tone difference
demo: requirements layout
	signoff sim signoff/incilock.toml chain_equal --corner tt
	$(PYTHON) -m incilock.plots chain build/signoff/incilock.sim.chain_equal/spec/chain_equal/tt --out build/chain_tt.png
	@echo "demo: clk_out against the 2 MHz grid is in build/chain_tt.png"

# Install, test, then sign off every configuration
check: test signoff

test: requirements
	$(PYTHON) -m pytest -v tests

# Run the main configuration on every core, and the smaller ones one after another beside it on one
# more worker, so that at most one simulation more runs than there are cores: four configurations at
# a worker a core each raised a lock-range search's CPU time by about a third. Each log is printed
# once its run ends.
signoff: layout
	@mkdir -p build/logs; rm -f build/logs/*.status; \
	( for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -j 1 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	  done ) & side=$$!; \
	signoff run $(MAIN_CONFIG) -j $(CORES) > build/logs/$$(basename $(MAIN_CONFIG) .toml).log 2>&1; \
	echo $$? > build/logs/$$(basename $(MAIN_CONFIG) .toml).status; \
	wait $$side; status=0; \
	for config in $(MAIN_CONFIG) $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# One bench at one corner, for example make sim BENCH=ring_free CORNER=ss_cold
sim: layout
	signoff sim signoff/incilock.toml $(BENCH) --corner $(CORNER)

# Every block's shortest bench at every crossing corner, outside CI
crossings: layout
	$(PYTHON) -m incilock.crossings

# Lock-range searches at every crossing corner, outside CI, for the datasheet
crossing-lockrange: layout
	$(PYTHON) -m incilock.crossings --benches lockrange --jobs 5 --folder build/crossings

# Lock-range searches with five mismatch samples at ff_hot_low_lv, the crossing with the least margin
crossing-mismatch: layout
	signoff sim signoff/crossings.toml lockrange --corner ff_hot_low_lv --samples 5 -j $(CORES) --out build/crossing_mismatch

# Lock map of the extracted core in 2 % steps at tt, ss_cold and ff_hot, outside CI, into build/lockmap
lockmap: layout
	$(PYTHON) -m incilock.lockmap --folder build/lockmap

# Core leaf cells, drawn into build/gds
layout: requirements
	$(PYTHON) layout/core.py

# Picture of the four drawn cells
layout-png: layout
	$(PYTHON) layout/plot.py doc/layout.png

# Sizing tables
tables: requirements
	$(PYTHON) -m incilock.gmid
	$(PYTHON) -m incilock.delay

# Datasheet plots from the runs of the last make check, and of make crossing-lockrange if it has run
plots: requirements
	$(PYTHON) -m incilock.plots chain build/signoff/incilock/spec/chain_equal/tt --out doc/chain_tt.png
	$(PYTHON) -m incilock.plots lockrange build/signoff/incilock/spec/values.csv build/signoff/crossings/spec/values.csv \
	  $(if $(wildcard build/crossings/lockrange.csv),--extra build/crossings/lockrange.csv) --out doc/lockrange.png
	$(PYTHON) -m incilock.plots response build/signoff/incilock/spec/model/tt --out doc/phase_response.png
	$(PYTHON) -m incilock.plots noise build/signoff/incilock/spec/model/tt --out doc/phase_noise.png

# Clock divider bench in Icarus
logic-sim: requirements
	$(PYTHON) -m incilock.clkdiv_sim --folder build/logic

# Clock divider through OpenROAD-flow-scripts, timed at the slow and fast corners
flow: requirements
	$(PYTHON) flow/run.py --folder build/flow

# Lowest reader power at which the chain still locks, with equal tones and with the switch running, at
# every corner and crossing, into build/min_power. CORNERS, BENCHES and JOBS select part of it, for
# example make min-power CORNERS=tt BENCHES=chain_equal
min-power: layout
	$(PYTHON) -m incilock.power_sweep $(if $(CORNERS),--corners $(CORNERS)) $(if $(BENCHES),--benches $(BENCHES)) \
	  $(if $(JOBS),--jobs $(JOBS))

clean:
	rm -rf build

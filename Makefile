# incilock

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= chain_equal
CORNER ?= tt

.PHONY: all demo check test signoff sim tables plots clean

all: check

# Run the chain at typical and plot clk_out against the tone difference
demo:
	signoff sim signoff/incilock.toml chain_equal --corner tt
	$(PYTHON) -m incilock.plots chain build/signoff/incilock.sim.chain_equal/spec/chain_equal/tt doc/chain_tt.png

# Install, test, then sign off every configuration
check: test signoff

test:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(PYTHON) -m pytest -v tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# One bench at one corner, for example make sim BENCH=ring_free CORNER=ss_cold
sim:
	signoff sim signoff/incilock.toml $(BENCH) --corner $(CORNER)

# Sizing tables
tables:
	$(PYTHON) -m incilock.gmid
	$(PYTHON) -m incilock.delay

clean:
	rm -rf build

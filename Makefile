# ============================================================================
# Makefile  ATRIUM-LO build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl tables noise test signoff check wakeup clean

all: rtl

# ----------------------------------------------------------------------------
# Sequencer for co-simulation
# ----------------------------------------------------------------------------
rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------------
# Sizing tables
# ----------------------------------------------------------------------------
tables:
	$(PYTHON) -m atrium_lo.tables tables

noise:
	$(PYTHON) -m atrium_lo.noise benches

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

wakeup: rtl
	$(PYTHON) -m atrium_lo.wakeup

clean:
	rm -rf build spec

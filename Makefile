# ============================================================================
# Makefile  ATRIUM-LO build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout figures tables noise test signoff check main clean

all: rtl

# ----------------------------------------------------------------------------
# Sequencer for co-simulation
# ----------------------------------------------------------------------------
rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------------
# DIV1 layout and its picture
# ----------------------------------------------------------------------------
layout: build/layout/div1.gds

build/layout/div1.gds: layout/div1.py
	mkdir -p build/layout
	$(PYTHON) layout/div1.py $@

figures: build/layout/div1.gds
	$(PYTHON) layout/plot_div1.py $< doc/figures/div1_layout.png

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

# The configurations run side by side, each into its own log, which is
# printed once all have finished; DIV1's short run then takes cores that the
# macro's long wake-up runs leave idle toward their end.
signoff: rtl layout
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

check: test signoff

# ----------------------------------------------------------------------------
# Main job: whole-macro wake-up, tt, upper band
# ----------------------------------------------------------------------------
WAKEUP_RUN := build/signoff/atrium_lo.sim.wakeup/spec/wakeup/tt_band_1.0

main: rtl
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	signoff sim signoff/atrium_lo.toml wakeup --corner tt --at band=1
	mkdir -p doc/figures
	$(PYTHON) -m atrium_lo.plots wakeup $(WAKEUP_RUN)/wakeup.raw doc/figures/wakeup_lo2.png

clean:
	rm -rf build spec

# ==============================================================================
# Makefile : snap-rail build, wake-up run and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: all wake test signoff clean

all: seq gmid

include tools/seq.mk
include tools/gmid.mk

# ------------------------------------------------------------------------------
# Main run: whole-circuit wake-up at typical
# ------------------------------------------------------------------------------

WAKE_DIR := build/signoff/snap_rail.sim.wake/spec/wake/tt

wake: seq
	$(SIGNOFF) sim signoff/snap_rail.toml wake --corner tt
	$(PYTHON) tools/plot_wake.py $(WAKE_DIR)/wake_waves.txt doc/wake_tt.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	$(SIGNOFF) run signoff/snap_rail.toml

clean:
	rm -rf build

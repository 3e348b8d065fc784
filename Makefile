# ==============================================================================
# Makefile : snap-rail build, wake-up run and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: all deps wake step-plot datasheet test signoff clean

all: deps seq gmid ea-layout

include tools/seq.mk
include tools/gmid.mk
include tools/layout.mk
include tools/crossings.mk
include tools/midrange.mk
include tools/logic.mk
include tools/flow.mk
include tools/model.mk
include tools/curves.mk

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
# Every target that runs a script of ours installs requirements.txt first, so
# a fresh clone needs no set-up of its own.

DEPS_STAMP := build/deps.stamp

deps: $(DEPS_STAMP)

$(DEPS_STAMP): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

ea-layout rule-check rule-check-test: $(DEPS_STAMP)

# ------------------------------------------------------------------------------
# Main run: whole-circuit wake-up at typical
# ------------------------------------------------------------------------------

WAKE_DIR := build/signoff/snap_rail.sim.wake/spec/wake/tt

wake: deps seq ea-layout
	$(SIGNOFF) sim signoff/snap_rail.toml wake --corner tt
	$(PYTHON) tools/plot_wake.py $(WAKE_DIR)/wake_waves.txt doc/wake_tt.png

# ------------------------------------------------------------------------------
# Load step at typical
# ------------------------------------------------------------------------------
# The schematic run keeps the device names that the plot's currents need.

STEP_DIR := build/signoff/snap_rail.sim.step/spec/step/tt_detail_1.0

step-plot: deps seq
	$(SIGNOFF) sim signoff/snap_rail.toml step --corner tt --schematic --at detail=1
	$(PYTHON) tools/plot_step.py $(STEP_DIR)/step_waves.txt doc/step_tt.png

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------

# The mismatch run empties the model bench's folder, so the sweeps follow it.
datasheet: all
	$(MAKE) wake step-plot curves
	$(MAKE) model-mismatch
	$(MAKE) model-sweeps

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: deps
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	$(SIGNOFF) run signoff/snap_rail.toml

clean:
	rm -rf build

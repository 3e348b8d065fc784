# ==============================================================================
# model.mk : model sweeps of regulation, noise and mismatch
# ==============================================================================

MODEL_RUN := build/signoff/snap_rail.sim.model/spec/model

.PHONY: model-sweeps model-mismatch

# ------------------------------------------------------------------------------
# Load, line and noise sweeps at the three corners
# ------------------------------------------------------------------------------
# The block runs are the model bench's own, one at each corner. The results
# table is written whatever the sweep finds, and the target then fails if a
# point of the grid could not be solved.
model-sweeps: deps seq ea-layout
	$(SIGNOFF) sim signoff/snap_rail.toml model
	$(PYTHON) -m model.sweeps $(MODEL_RUN) doc

# ------------------------------------------------------------------------------
# DC error terms over mismatch at typical
# ------------------------------------------------------------------------------
# Ten samples of the model bench at tt, each with its block runs and its whole
# core. This empties the bench's folder, so model-sweeps must run again after it.
model-mismatch: deps seq ea-layout
	$(SIGNOFF) sim signoff/snap_rail.toml model --corner tt --samples 10
	$(PYTHON) -m model.mismatch $(MODEL_RUN) doc/model_mismatch.md

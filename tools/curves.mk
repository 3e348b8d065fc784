# ==============================================================================
# curves.mk : datasheet curves from the transistor benches at typical
# ==============================================================================

SIGNOFF ?= signoff
PYTHON  ?= python3

CURVES_CONFIG  := signoff/datasheet/datasheet.toml
CURVES_RUNS    := build/signoff/datasheet.sim
CURVES_CORES   ?= 2

# Loads in A, written as signoff names the run folders
CURVES_LOADS        := 0.0 0.01
CURVES_GROUND_LOADS := 0.0 0.002 0.004 0.006 0.008 0.01

CURVES_EMPTY :=
CURVES_SPACE := $(CURVES_EMPTY) $(CURVES_EMPTY)
CURVES_COMMA := ,
CURVES_JOIN   = $(subst $(CURVES_SPACE),$(CURVES_COMMA),$(strip $(1)))

# Every run simulates the macro's blocks and the amplifier's drawn layout.
CURVES_INPUTS := $(CURVES_CONFIG) signoff/snap_rail.toml signoff/snap_rail.limits.toml \
                 signoff/parts/macro.toml $(wildcard spice/*.sp) build/layout/ea.gds build/seq/seq.sp
CURVES_SIM    := $(SIGNOFF) sim $(CURVES_CONFIG) --corner tt -j $(CURVES_CORES)

.PHONY: curves

curves: doc/loop_tt.png doc/psrr_tt.png doc/ground_current_tt.png doc/noise_tt.png

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each bench's loads run in one signoff sim, since every run of a bench empties
# the bench's folder first.

CURVES_LOOP_DIR   := $(CURVES_RUNS).loop/spec/loop
CURVES_PSRR_DIR   := $(CURVES_RUNS).psrr_curve/spec/psrr_curve
CURVES_GROUND_DIR := $(CURVES_RUNS).ground_current/spec/ground_current
CURVES_NOISE_DIR  := $(CURVES_RUNS).noise/spec/noise

CURVES_LOOP_FILES   := $(foreach load,$(CURVES_LOADS),\
                         $(CURVES_LOOP_DIR)/tt_iload_$(load)/tian_gate.txt \
                         $(CURVES_LOOP_DIR)/tt_iload_$(load)/tian_fb.txt)
CURVES_PSRR_FILES   := $(foreach load,$(CURVES_LOADS),$(CURVES_PSRR_DIR)/tt_iload_$(load)/psrr_curve.txt)
CURVES_GROUND_FILES := $(foreach load,$(CURVES_GROUND_LOADS),$(CURVES_GROUND_DIR)/tt_iload_$(load)/run.log)
CURVES_NOISE_FILES  := $(foreach load,$(CURVES_LOADS),$(CURVES_NOISE_DIR)/tt_iload_$(load)/noise_density.txt)

$(CURVES_LOOP_FILES) &: benches/loop.sp tools/tian.py $(CURVES_INPUTS)
	$(CURVES_SIM) loop --at iload=$(call CURVES_JOIN,$(CURVES_LOADS))

$(CURVES_PSRR_FILES) &: benches/psrr_curve.sp $(CURVES_INPUTS)
	$(CURVES_SIM) psrr_curve --at iload=$(call CURVES_JOIN,$(CURVES_LOADS))

$(CURVES_GROUND_FILES) &: benches/iq.sp $(CURVES_INPUTS)
	$(CURVES_SIM) ground_current --at iload=$(call CURVES_JOIN,$(CURVES_GROUND_LOADS))

$(CURVES_NOISE_FILES) &: benches/noise.sp $(CURVES_INPUTS)
	$(CURVES_SIM) noise --at iload=$(call CURVES_JOIN,$(CURVES_LOADS))

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

# waves.py holds the file reader that every plot script imports, and plot_noise.py
# integrates with the model's own measurement code.
CURVES_READER := tools/waves.py model/measure.py

doc/loop_tt.png: $(CURVES_LOOP_FILES) tools/plot_loop.py tools/tian.py $(CURVES_READER)
	$(PYTHON) tools/plot_loop.py $@ $(foreach load,$(CURVES_LOADS),\
	  $(load)=$(CURVES_LOOP_DIR)/tt_iload_$(load)/tian_gate.txt$(CURVES_COMMA)$(CURVES_LOOP_DIR)/tt_iload_$(load)/tian_fb.txt)

doc/psrr_tt.png: $(CURVES_PSRR_FILES) tools/plot_psrr.py $(CURVES_READER)
	$(PYTHON) tools/plot_psrr.py $@ $(foreach load,$(CURVES_LOADS),\
	  $(load)=$(CURVES_PSRR_DIR)/tt_iload_$(load)/psrr_curve.txt)

doc/ground_current_tt.png: $(CURVES_GROUND_FILES) tools/plot_ground_current.py $(CURVES_READER)
	$(PYTHON) tools/plot_ground_current.py $@ $(foreach load,$(CURVES_GROUND_LOADS),\
	  $(load)=$(CURVES_GROUND_DIR)/tt_iload_$(load)/run.log)

doc/noise_tt.png: $(CURVES_NOISE_FILES) tools/plot_noise.py $(CURVES_READER)
	$(PYTHON) tools/plot_noise.py $@ $(foreach load,$(CURVES_LOADS),\
	  $(load)=$(CURVES_NOISE_DIR)/tt_iload_$(load)/noise_density.txt)

# ==============================================================================
# gmid.mk : gm/ID tables of the sg13_hv devices
# ==============================================================================

GMID_DIR     := build/gmid
GMID_JOBS    ?= 2
GMID_MODELS  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
GMID_TABLES  := $(foreach corner,tt slow_cold fast_hot,\
                  $(foreach device,nmos pmos,$(GMID_DIR)/$(corner)_$(device).csv))

.PHONY: gmid gmid-test
gmid: $(GMID_DIR)/summary.txt

# One run writes all six tables and the summary
$(GMID_DIR)/summary.txt $(GMID_TABLES) &: tools/gmid.py $(GMID_MODELS)/cornerMOShv.lib $(GMID_MODELS)/sg13g2_moshv_mod.lib
	python3 tools/gmid.py sweep --out-dir $(GMID_DIR) --jobs $(GMID_JOBS)

gmid-test:
	python3 -m unittest tests/test_gmid.py

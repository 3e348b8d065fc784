# ==============================================================================
# logic.mk : sequencer Icarus bench and reset test
# ==============================================================================

LOGIC_DIR      := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/logic)
LOGIC_RTL      := rtl/seq.sv
LOGIC_BENCH    := benches/logic/seq_analog.sv benches/logic/seq_bench.sv
LOGIC_RESET    := benches/logic/seq_reset.sv
LOGIC_IVERILOG := iverilog -g2012 -Wall -Wno-timescale
LOGIC_VVP      := vvp -n

.PHONY: logic

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
# The sign-off tool runs this target again in a patched copy of the project,
# so every call deletes the old images and compiles the sources afresh.

# $(1) top module, $(2) sources, $(3) figure name
define LOGIC_RUN
	@rm -f $(LOGIC_DIR)/$(1).vvp $(LOGIC_DIR)/$(1)_compile.log $(LOGIC_DIR)/$(1).log
	@$(LOGIC_IVERILOG) -s $(1) -o $(LOGIC_DIR)/$(1).vvp $(2) > $(LOGIC_DIR)/$(1)_compile.log 2>&1; \
	status=$$?; \
	cat $(LOGIC_DIR)/$(1)_compile.log; \
	if [ $$status -ne 0 ] || grep -qi 'error\|sorry' $(LOGIC_DIR)/$(1)_compile.log; then \
	  echo "logic: $(1) did not compile" >&2; exit 1; \
	fi
	@$(LOGIC_VVP) $(LOGIC_DIR)/$(1).vvp > $(LOGIC_DIR)/$(1).log 2>&1; \
	status=$$?; \
	cat $(LOGIC_DIR)/$(1).log; \
	if [ $$status -ne 0 ] || grep -q '^ERROR\|^FATAL\|^VVP error' $(LOGIC_DIR)/$(1).log; then \
	  echo "logic: $(1) failed in simulation" >&2; exit 1; \
	fi; \
	if [ "$$(grep -Ec '^$(3) = [0-9]+$$' $(LOGIC_DIR)/$(1).log)" != 1 ]; then \
	  echo "logic: $(1) printed no single $(3) line" >&2; exit 1; \
	fi
endef

logic:
	@mkdir -p $(LOGIC_DIR)
	$(call LOGIC_RUN,seq_bench,$(LOGIC_RTL) $(LOGIC_BENCH),failures)
	$(call LOGIC_RUN,seq_reset,$(LOGIC_RTL) $(LOGIC_RESET),unknown_outputs)

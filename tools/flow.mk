# ==============================================================================
# flow.mk : sequencer through the kit's stock OpenROAD flow
# ==============================================================================

FLOW_REPOSITORY   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_DESIGN       := $(FLOW_REPOSITORY)/flow/seq
FLOW_RUN          := $(abspath $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/flow))
FLOW_OUTPUT       := $(FLOW_RUN)/results/ihp-sg13g2/seq/base
FLOW_REPORTS      := $(FLOW_RUN)/reports/ihp-sg13g2/seq/base
FLOW_CORES        := 2
FLOW_FIGURES      := setup_slack_ns hold_slack_ns route_violations

FLOW_LIBERTY_DIR   = $(FLOW_HOME)/platforms/ihp-sg13g2/lib
FLOW_LIBERTY_slow  = $(FLOW_LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
FLOW_LIBERTY_fast  = $(FLOW_LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Synthesis to final layout
# ------------------------------------------------------------------------------

# With -j1 the stages run one at a time, so the flow never takes more than its
# two threads, whatever -j the caller gave.
define FLOW_LAYOUT
$(MAKE) --no-print-directory -j1 -C $(FLOW_RUN) -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(FLOW_DESIGN)/config.mk WORK_HOME=$(FLOW_RUN) \
  NUM_CORES=$(FLOW_CORES) finish > $(FLOW_RUN)/flow.log 2>&1 \
  || { tail -n 20 $(FLOW_RUN)/flow.log >&2; \
       echo "flow: ORFS failed, see $(FLOW_RUN)/flow.log" >&2; exit 1; }
endef

# ------------------------------------------------------------------------------
# Final timing, one session for each corner
# ------------------------------------------------------------------------------

define FLOW_CORNER_REPORT
FLOW_CORNER=$(1) FLOW_LIBERTY=$(FLOW_LIBERTY_$(1)) \
  FLOW_OUTPUT=$(FLOW_OUTPUT) FLOW_REPORTS=$(FLOW_REPORTS) \
  FLOW_SDC=$(FLOW_DESIGN)/constraint.sdc FLOW_FIGURES=$(FLOW_RUN)/figures_$(1).txt \
  openroad -no_init -no_splash -threads 1 -exit $(FLOW_DESIGN)/corner_report.tcl \
  > $(FLOW_RUN)/report_$(1).log 2>&1 \
  || { tail -n 20 $(FLOW_RUN)/report_$(1).log >&2; \
       echo "flow: $(1) report failed, see $(FLOW_RUN)/report_$(1).log" >&2; exit 1; }
endef

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Nothing is printed unless every figure is there once, as a number.
define FLOW_PRINT
cd $(FLOW_RUN) && cat figures_slow.txt figures_fast.txt > figures.txt \
  && for name in $(FLOW_FIGURES); do \
       test "$$(grep -c -E "^$$name = -?[0-9]+(\.[0-9]+)?$$" figures.txt)" = 1 \
         || { echo "flow: no single figure $$name" >&2; exit 1; }; \
     done \
  && for name in $(FLOW_FIGURES); do grep "^$$name = " figures.txt; done
endef

# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

.PHONY: flow
flow:
	@test -f "$(FLOW_HOME)/Makefile" || { echo "flow: no ORFS in FLOW_HOME" >&2; exit 1; }
	@mkdir -p $(FLOW_RUN)
	@rm -rf $(addprefix $(FLOW_RUN)/,logs objects reports results figures.txt figures_slow.txt figures_fast.txt)
	@$(FLOW_LAYOUT)
	@$(call FLOW_CORNER_REPORT,slow)
	@$(call FLOW_CORNER_REPORT,fast)
	@$(FLOW_PRINT)

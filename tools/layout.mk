# ==============================================================================
# layout.mk : drawn error amplifier and the project's own rule checks
# ==============================================================================

LAYOUT_PYTHON ?= python3
EA_NETLIST    ?= spice/ea.sp
EA_GDS        ?= build/layout/ea.gds
EA_PICTURE    ?= doc/ea_layout.png

.PHONY: ea-layout rule-check rule-check-test

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The picture is redrawn with the layout, so it always shows the netlist that
# the GDS was drawn from.

ea-layout:
	$(LAYOUT_PYTHON) tools/ea_layout.py --netlist $(EA_NETLIST) --out $(EA_GDS) --png $(EA_PICTURE)

# ------------------------------------------------------------------------------
# Rule checks
# ------------------------------------------------------------------------------

rule-check:
	$(LAYOUT_PYTHON) tools/rule_check.py $(EA_GDS)

rule-check-test:
	$(LAYOUT_PYTHON) -m unittest tests/test_rule_check.py

# ==============================================================================
# seq.mk : sequencer synthesis and SPICE netlist
# ==============================================================================

SEQ_BUILD      := build/seq
SEQ_CELL_DIR   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_CELL_SPICE := $(SEQ_CELL_DIR)/spice/sg13g2_stdcell.spice
SEQ_LIBERTY    := $(SEQ_CELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_BLACKBOX   := $(SEQ_BUILD)/sg13g2_stdcell_blackbox.v

.PHONY: seq
seq: $(SEQ_BUILD)/seq.sp

# ------------------------------------------------------------------------------
# Kit cells in SPICE pin order
# ------------------------------------------------------------------------------

$(SEQ_BLACKBOX): tools/seq_netlist.py $(SEQ_CELL_SPICE)
	@mkdir -p $(@D)
	python3 tools/seq_netlist.py blackbox $(SEQ_CELL_SPICE) $@

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

$(SEQ_BUILD)/seq_yosys.sp: rtl/seq.sv tools/seq.tcl $(SEQ_BLACKBOX) $(SEQ_LIBERTY)
	@mkdir -p $(@D)
	SEQ_BUILD=$(SEQ_BUILD) yosys -q -l $(SEQ_BUILD)/yosys.log -c tools/seq.tcl

# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

$(SEQ_BUILD)/seq.sp: $(SEQ_BUILD)/seq_yosys.sp tools/seq_netlist.py $(SEQ_CELL_SPICE)
	python3 tools/seq_netlist.py subckt $(SEQ_CELL_SPICE) $< $@

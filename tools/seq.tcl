# ==============================================================================
# seq.tcl : Yosys synthesis of the sequencer to sg13g2_stdcell
# ==============================================================================

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

set build_dir   [expr {[info exists ::env(SEQ_BUILD)] ? $::env(SEQ_BUILD) : "build/seq"}]
set cell_dir    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty     $cell_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set blackbox    $build_dir/sg13g2_stdcell_blackbox.v

# Cells the kit's own flow keeps out of synthesis, plus the delay gates, which
# abc would otherwise pick as slow buffers.
set dont_use    {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_sdfbbp_1
                 sg13g2_dfrbp_2 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1
                 sg13g2_dlygate4sd3_1}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# ------------------------------------------------------------------------------
# Read and elaborate
# ------------------------------------------------------------------------------

yosys read_slang rtl/seq.sv --top seq
yosys hierarchy -check -top seq

# ------------------------------------------------------------------------------
# Generic synthesis
# ------------------------------------------------------------------------------

yosys synth -top seq -flatten

# ------------------------------------------------------------------------------
# Map to the kit's cells
# ------------------------------------------------------------------------------

yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_clean
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Every cell must now come from the kit's library.
yosys select -assert-none t:\$*

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

yosys tee -o $build_dir/seq_stat.txt stat -liberty $liberty
yosys write_verilog -noattr $build_dir/seq_synth.v
# The blackboxes carry the kit's SPICE pin order, so write_spice lists pins as
# the kit's subcircuits expect, with VDD and VSS left as unconnected nets.
yosys read_verilog -lib $blackbox
yosys hierarchy -check -top seq
yosys write_spice -top seq $build_dir/seq_yosys.sp

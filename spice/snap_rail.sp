* ==============================================================================
* snap_rail.sp : LDO macro with its sequencer
* ==============================================================================

.subckt snap_rail vin vss vout vddl vref ibias clk rst_n en trim1 trim0 pg

xseq   clk rst_n en bad bias_en amp_en pass_en pg_en pg vddl vss    seq

xcore  vin vss vout vddl vref ibias trim1 trim0
+      bias_en amp_en pass_en pg_en bad gate gate fb fb              snap_rail_core

.ends snap_rail

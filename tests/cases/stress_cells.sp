* ==============================================================================
* stress_cells.sp : two-level hierarchy for the stress script's case
* ==============================================================================

.subckt stage d g s vl
xinner  d g mid vl  inner
rmid    mid  s  1k
.ends stage

.subckt inner d g s vl
xn1  d  g
+    s  0  sg13_hv_nmos  w=1u l=1u
xp1  0  vl  vl  vl  sg13_lv_pmos  w=1u l=0.13u
.ends inner

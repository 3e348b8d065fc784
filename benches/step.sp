* ==============================================================================
* step.sp : load step and release with 100 ns edges
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/bias.sp
.include ../spice/ea.sp
.include ../spice/softstart.sp
.include ../spice/pass.sp
.include ../spice/divider.sp
.include ../spice/pgcomp.sp
.include ../spice/lshift.sp
.include ../spice/vddlok.sp
.include ../spice/snap_rail_core.sp

.param vdd   = 1.8
.param vddl  = 1.2
.param iload = 0

.csparam vddl_half = {vddl/2}

* ------------------------------------------------------------------------------
* Supplies, reference and static controls
* ------------------------------------------------------------------------------
vsupply  vin      0  {vdd}
vlogic   vddl     0  {vddl}
vrefsrc  vref_in  0  0.6
rref     vref_in  vref  1k
ibiassrc vin      ibias  2u

vhigh    high     0  {vddl}
rbias    high     bias_en  1k
ramp     high     amp_en   1k
rpass    high     pass_en  1k
rpg      high     pg_en    1k
rtrim1   high     trim1    1k
rtrim0   0        trim0    1k

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
xcore  vin 0 vout vddl vref ibias trim1 trim0 bias_en amp_en pass_en pg_en bad
+      gate gate fb fb  snap_rail_core

xload_cap  vout      0  cap_cmim  w=182.5u  l=182.5u

* The load follows load_set at 1 A per volt. It steps from 0.1 to 10 mA at
* 5 us and falls to 0 at 12 us, each with a 100 ns edge. The sink fades below
* 20 mV, so that no operating-point step can pull VOUT far below ground.
vload_set  load_set  0  pwl(0 0.1m  5u 0.1m  5.1u 10m  12u 10m  12.1u 0)
bload      vout      0  i = ({iload} + v(load_set)) * v(vout) / sqrt(v(vout) * v(vout) + 4e-4)
cbad       bad       0  5f

.option method=gear reltol=1e-4 rshunt=1e12 itl1=500
.nodeset v(vout)=1.2 v(fb)=0.6

.control
set num_threads=1
save vout gate bad
tran 1n 20u 0 5n

* ------------------------------------------------------------------------------
* Step, 0.1 to 10 mA
* ------------------------------------------------------------------------------
* Measures write to /dev/null, so that only the figures print as name = value.
* The gate slew is the steepest fall in the first microsecond of the step.
let gate_slope = deriv(v(gate))
meas tran vout_before  find v(vout)     at=5u              > /dev/null
meas tran vout_minimum min  v(vout)     from=5u  to=12u    > /dev/null
meas tran gate_fastest min  gate_slope  from=5u  to=6u     > /dev/null
meas tran bad_peak     max  v(bad)      from=5u  to=12u    > /dev/null

* ------------------------------------------------------------------------------
* Release, 10 mA to 0
* ------------------------------------------------------------------------------
meas tran vout_peak    max  v(vout)     from=12u to=20u    > /dev/null

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The charge lost is the undershoot times the nominal 50 pF load (0.05 pC per
* mV), which is what the load capacitor gives up before the pass device
* catches up.
let undershoot         = (vout_before - vout_minimum) * 1e3
let gate_slew_v_per_us = -gate_fastest * 1e-6
let charge_lost_pc     = 0.05 * undershoot
let release_peak_v     = vout_peak
let pg_dropped         = bad_peak gt vddl_half
echo "undershoot = $&undershoot"
echo "gate_slew_v_per_us = $&gate_slew_v_per_us"
echo "charge_lost_pc = $&charge_lost_pc"
echo "release_peak_v = $&release_peak_v"
echo "pg_dropped = $&pg_dropped"
.endc

.end

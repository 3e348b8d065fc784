* ==============================================================================
* dc.sp : output voltage at four load points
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

* The swept load is read from load_set at 1 A per volt. The sink fades below
* 20 mV, so that no operating-point step can pull VOUT far below ground.
vload_set  load_set  0  0
bload      vout      0  i = ({iload} + v(load_set)) * v(vout) / sqrt(v(vout) * v(vout) + 4e-4)
cbad       bad       0  5f

.option method=gear reltol=1e-4 rshunt=1e12 itl1=500 gminsteps=50
.nodeset v(vout)=1.2 v(fb)=0.6

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Load sweep
* ------------------------------------------------------------------------------
* Each point starts from the last one, so the operating point is solved once.
* The sweep runs one step past 10 mA, because rounding can leave its last
* point just short of the end value.
dc vload_set 0 10.1m 0.1m

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Measures write to /dev/null, so that only the figures print as name = value.
foreach load 0 0.1m 1m 10m
  meas dc vout_point find v(vout) at=$load > /dev/null
  echo "vout = $&vout_point"
end
.endc

.end

* ==============================================================================
* psrr.sp : supply rejection at 100 kHz and 10 mA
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
.param iload = 10m

* ------------------------------------------------------------------------------
* Supplies, reference and static controls
* ------------------------------------------------------------------------------
vsupply  vin      0  dc {vdd} ac 1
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

xload_cap  vout  0  cap_cmim  w=182.5u  l=182.5u
* current sink that fades below 20 mV, so that no operating-point step can
* pull VOUT far below ground
bload      vout  0  i = {iload} * v(vout) / sqrt(v(vout) * v(vout) + 4e-4)
cbad       bad   0  5f

.option method=gear reltol=1e-4 rshunt=1e12 itl1=500
.nodeset v(vout)=1.2 v(fb)=0.6

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Ripple on VIN
* ------------------------------------------------------------------------------
ac dec 20 1k 10meg

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Measures write to /dev/null, so that only the figures print as name = value.
let ripple_gain = vdb(vout) - vdb(vin)
meas ac gain_100k find ripple_gain at=100k > /dev/null
let psrr_100k = -gain_100k
echo "psrr_100k = $&psrr_100k"
.endc

.end

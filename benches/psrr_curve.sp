* ==============================================================================
* psrr_curve.sp : supply rejection from 1 kHz to 10 MHz
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/bias.sp
.include ../spice/ea.sp
.include ../spice/fastpath.sp
.include ../spice/softstart.sp
.include ../spice/pass.sp
.include ../spice/limit.sp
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
* Each source is DC alone for the operating point and the AC run. Above VIN
* 1.8 V Newton's search, gmin and source stepping fail on the loop through the
* vddl detector and the shifters' latches, and ngspice's transient fallback
* starts each source at its transient value at 0 s. Without a ramp that value is
* the DC level, so the fallback powers the circuit up at its own supplies. The
* check at the end gives each source its ramp from 0 V.
vsupply  vin      0  dc {vdd} ac 1
vlogic   vddl     0  dc {vddl}
vrefsrc  vref_in  0  dc 0.6
rref     vref_in  vref  1k
ibiassrc vin      ibias  2u

vhigh    high     0  dc {vddl}
rtrim1   high     trim1    1k
rtrim0   0        trim0    1k

* enables in the sequencer's order, 200 ns apart
vbias_source  bias_source  0  dc {vddl}
vamp_source   amp_source   0  dc {vddl}
vpass_source  pass_source  0  dc {vddl}
rbias    bias_source  bias_en  1k
ramp     amp_source   amp_en   1k
rpg      amp_source   pg_en    1k
rpass    pass_source  pass_en  1k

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
* The enables at VIN level and the soft-start node are set near their rail,
* so that Newton's first guess is the enabled state. Without them the search at
* slow_cold fell back to a transient that settled with every enable off. The
* gate guess is the 10 mA point, which the search at slow_cold needed too.
.nodeset v(vout)=1.2 v(fb)=0.6 v(gate)=0.5
.nodeset v(xcore.ok)={vdd - 0.2} v(xcore.bias_en_h)={vdd - 0.2} v(xcore.amp_en_h)={vdd - 0.2}
.nodeset v(xcore.pass_en_h)={vdd - 0.2} v(xcore.pg_en_h)={vdd - 0.2} v(xcore.ss)={vdd - 0.2}
.nodeset v(xcore.xvddlok.sense)=0
.nodeset v(xcore.xlimit.ndiode)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vout_op = v(vout)
let vin_level = v(vin)
let vddl_level = v(vddl)
set vin_level = "$&vin_level"
set vddl_level = "$&vddl_level"
let gate_op = v(gate)
set vout_op = "$&vout_op"
set gate_op = "$&gate_op"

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

* VOUT over VIN as a complex column pair, for tools/plot_psrr.py
let ripple = v(vout) / v(vin)
wrdata psrr_curve.txt ripple

* ------------------------------------------------------------------------------
* Operating point against a settled transient
* ------------------------------------------------------------------------------
* ngspice may reach the operating point only through its transient fallback,
* which can stop short of the settled state. The same circuit is powered up
* from 0 V (each source given its ramp and its DC value set to 0, since ngspice
* starts a transient from the DC values) and left to settle, and the larger of
* the VOUT and gate differences is printed, so every run shows whether its AC
* result stands on a settled point.
alter @vsupply[pwl]       = [ 0 0  1e-6 $vin_level ]
alter @vlogic[pwl]        = [ 0 0  1e-6 $vddl_level ]
alter @vrefsrc[pwl]       = [ 0 0  1e-6 0.6 ]
alter @vhigh[pwl]         = [ 0 0  1e-6 $vddl_level ]
alter @vbias_source[pwl]  = [ 0 0  2e-6 0  2.001e-6 $vddl_level ]
alter @vamp_source[pwl]   = [ 0 0  2.2e-6 0  2.201e-6 $vddl_level ]
alter @vpass_source[pwl]  = [ 0 0  2.4e-6 0  2.401e-6 $vddl_level ]
foreach source vsupply vlogic vrefsrc vhigh vbias_source vamp_source vpass_source
  alter @$source[dc] = 0
end
tran 5n 12u 0 20n
meas tran vout_settled avg v(vout) from=11.5u to=12u > /dev/null
meas tran gate_settled avg v(gate) from=11.5u to=12u > /dev/null
let vout_shift = abs(vout_settled - $vout_op)
let gate_shift = abs(gate_settled - $gate_op)
let op_shift_mv = 1e3 * vout_shift
if gate_shift > vout_shift
  let op_shift_mv = 1e3 * gate_shift
end
echo "op_shift_mv = $&op_shift_mv"
.endc

.end

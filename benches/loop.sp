* ==============================================================================
* loop.sp : loop gain through Tian probes at the pass gate and fb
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
.param iload = 0

* ------------------------------------------------------------------------------
* Supplies, reference and static controls
* ------------------------------------------------------------------------------
* Each source is DC alone for the operating point and the AC run. Above VIN
* 1.8 V Newton's search, gmin and source stepping fail on the loop through the
* vddl detector and the shifters' latches, and ngspice's transient fallback
* starts each source at its transient value at 0 s. Without a ramp that value is
* the DC level, so the fallback powers the circuit up at its own supplies. The
* check at the end gives each source its ramp from 0 V.
vsupply  vin      0  dc {vdd}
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
* Device under test, probes and load
* ------------------------------------------------------------------------------
xcore  vin 0 vout vddl vref ibias trim1 trim0 bias_en amp_en pass_en pg_en bad
+      drive gate fbtap fb  snap_rail_core

* Each probe is a zero-volt source in the loop and a current source into its
* driver side, switched on one at a time by alter.
vprobe_gate  gate   drive  dc 0 ac 0
iprobe_gate  0      drive  dc 0 ac 0
vprobe_fb    fb     fbtap  dc 0 ac 0
iprobe_fb    0      fbtap  dc 0 ac 0

xload_cap  vout  0  cap_cmim  w=182.5u  l=182.5u
* current sink that fades below 20 mV, so that no operating-point step can
* pull VOUT far below ground
bload      vout  0  i = {iload} * v(vout) / sqrt(v(vout) * v(vout) + 4e-4)
cbad       bad   0  5f

.option method=gear reltol=1e-4 rshunt=1e12 itl1=500
* The enables at VIN level and the soft-start node are set near their rail,
* so that Newton's first guess is the enabled state. Without them the search at
* slow_cold fell back to a transient that settled with every enable off. The
* gate guess sits 0.6 V under VIN at no load and 0.7 V lower at 10 mA.
.nodeset v(vout)=1.2 v(fb)=0.6 v(fbtap)=0.6
.nodeset v(gate)={vdd - 0.6 - 70 * iload} v(drive)={vdd - 0.6 - 70 * iload}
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

* gate probe
alter @vprobe_gate[acmag] = 1
ac dec 40 1k 1g
let vd1 = v(drive)
let vg1 = v(gate)
alter @vprobe_gate[acmag] = 0
alter @iprobe_gate[acmag] = 1
ac dec 40 1k 1g
let vd1 = ac1.vd1
let vg1 = ac1.vg1
let ig2 = -i(vprobe_gate)
wrdata tian_gate.txt vd1 vg1 ig2
alter @iprobe_gate[acmag] = 0

* fb probe
alter @vprobe_fb[acmag] = 1
ac dec 40 1k 1g
let vd1 = v(fbtap)
let vg1 = v(fb)
alter @vprobe_fb[acmag] = 0
alter @iprobe_fb[acmag] = 1
ac dec 40 1k 1g
let vd1 = ac3.vd1
let vg1 = ac3.vg1
let ig2 = -i(vprobe_fb)
wrdata tian_fb.txt vd1 vg1 ig2
alter @iprobe_fb[acmag] = 0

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

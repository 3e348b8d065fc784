* ==============================================================================
* loop.sp : loop gain through Tian probes at the pass gate and fb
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
.nodeset v(vout)=1.2 v(fb)=0.6 v(fbtap)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(vout) v(gate)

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
.endc

.end

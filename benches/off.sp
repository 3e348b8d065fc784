* ==============================================================================
* off.sp : power-down input current and output discharge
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

* The power-down row holds at fast_hot only, where VIN is 1.98 V.
.param vdd   = 1.98
.param vddl  = 1.2
.param iload = 0

.csparam gate_off_level = {vdd - 0.1}

* ------------------------------------------------------------------------------
* Supplies, reference and static controls
* ------------------------------------------------------------------------------
vsupply  vin      0  {vdd}
vlogic   vddl     0  {vddl}
vrefsrc  vref_in  0  0.6
rref     vref_in  vref  1k

* The bias input stays applied in power-down. It has a supply of its own, so
* that i(vsupply) is the macro's current without the 2 uA that the bench
* feeds in.
vbias_supply  bias_supply  0  {vdd}
ibiassrc      bias_supply  ibias  2u

vhigh    high     0  {vddl}
rtrim1   high     trim1    1k
rtrim0   0        trim0    1k

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
* The macro regulates first and every enable falls at 2 us with a 1 ns edge,
* as when the sequencer clears its outputs.
venable_source  enable_source  0  pwl(0 {vddl}  2u {vddl}  2.001u 0)

* output resistance of the driving logic
rbias    enable_source  bias_en  1k
ramp     enable_source  amp_en   1k
rpass    enable_source  pass_en  1k
rpg      enable_source  pg_en    1k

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

.option method=gear reltol=1e-4 rshunt=1e12
.nodeset v(vout)=1.2 v(fb)=0.6

.control
set num_threads=1
save vout gate i(vsupply)
tran 2n 20u 0 20n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Measures write to /dev/null, so that only the figures print as name = value.
* Supply current leaves the source's plus node, so it reads negative.
meas tran supply_average avg  i(vsupply) from=15u to=20u > /dev/null
meas tran vout_end       find v(vout)    at=20u           > /dev/null
let ioff     = -supply_average * 1e6
let vout_off = vout_end
echo "ioff = $&ioff"
echo "vout_off = $&vout_off"

* Under load the pull-up must take the gate to VIN at once, with the transient
* path's droop side held off although VOUT falls.
meas tran t_gate_off when v(gate)=$&gate_off_level rise=1 td=2u > /dev/null
let gate_off_ns = (t_gate_off - 2u) * 1e9
echo "gate_off_ns = $&gate_off_ns"
.endc

.end

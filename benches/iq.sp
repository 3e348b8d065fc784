* ==============================================================================
* iq.sp : active quiescent current at no load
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
vsupply  vin      0  {vdd}
vlogic   vddl     0  {vddl}
vrefsrc  vref_in  0  0.6
rref     vref_in  vref  1k

* The bias input has a supply of its own, so that i(vsupply) is the macro's
* current without the 2 uA that the bench feeds in.
vbias_supply  bias_supply  0  {vdd}
ibiassrc      bias_supply  ibias  2u

vhigh    high     0  {vddl}
rtrim1   high     trim1    1k
rtrim0   0        trim0    1k

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
* Released in the sequencer's order from power-down, 200 ns apart with 1 ns
* edges, so every latch starts from a known state.
vbias_source  bias_source  0  pwl(0 0  1u 0  1.001u {vddl})
vamp_source   amp_source   0  pwl(0 0  1.2u 0  1.201u {vddl})
vpass_source  pass_source  0  pwl(0 0  1.4u 0  1.401u {vddl})

* output resistance of the driving logic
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

.option method=gear reltol=1e-4 rshunt=1e12
.nodeset v(vout)=0 v(fb)=0

.control
set num_threads=1
save i(vsupply)
tran 2n 20u 0 20n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Measures write to /dev/null, so that only the figures print as name = value.
* Supply current leaves the source's plus node, so it reads negative.
meas tran supply_average avg i(vsupply) from=15u to=20u > /dev/null
let iq = -supply_average * 1e6
echo "iq = $&iq"
.endc

.end

* ==============================================================================
* wake.sp : whole-circuit wake-up from en to power-good
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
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
.include ../build/seq/seq.sp
.include ../spice/snap_rail_core.sp
.include ../spice/snap_rail.sp

.param vdd   = 1.8
.param vddl  = 1.2
.param iload = 0.01

.csparam half       = {vddl / 2}
.csparam vddl_level = {vddl}

* ------------------------------------------------------------------------------
* Supplies, reference and static controls
* ------------------------------------------------------------------------------
vsupply  vin      0  {vdd}
vlogic   vddl     0  {vddl}
vrefsrc  vref_in  0  0.6
rref     vref_in  vref  1k
ibiassrc vin      ibias  2u

vhigh    high     0  {vddl}
rtrim1   high     trim1  1k
rtrim0   0        trim0  1k

* ------------------------------------------------------------------------------
* Clock, reset and enable
* ------------------------------------------------------------------------------
* 20 MHz with 0.2 ns edges. The sequencer is reset until 50 ns, so that no flop
* starts from the operating point's arbitrary state, and en rises at 100 ns.
vclock   clk_in   0  pulse(0 {vddl} 25n 0.2n 0.2n 24.8n 50n)
rclock   clk_in   clk    1k
* clock net wire to the sequencer's flops
cclock   clk      0      20f
vreset   rst_in   0  pwl(0 0  50n 0  50.2n {vddl})
rreset   rst_in   rst_n  1k
venable  en_in    0  pwl(0 0  100n 0  100.2n {vddl})
renable  en_in    en     1k

* ------------------------------------------------------------------------------
* Macro and load
* ------------------------------------------------------------------------------
xmacro  vin 0 vout vddl vref ibias clk rst_n en trim1 trim0 pg  snap_rail

xload_cap  vout  0  cap_cmim  w=182.5u  l=182.5u
* current sink that fades below 20 mV, so that VOUT starts from 0 V
bload      vout  0  i = {iload} * v(vout) / sqrt(v(vout) * v(vout) + 4e-4)
* next stage of pg, a kit inverter (pins Y A VDD VSS)
xpg_load   pg_load  pg  vddl  0  sg13g2_inv_1

* reltol 1e-3 takes half the time of 1e-4 on the whole macro, with the
* sequencer as transistors, and moved no figure by more than 0.2 mV.
.option method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save vout pg en xmacro.bias_en xmacro.amp_en xmacro.pass_en xmacro.gate
* A 5 ns maximum step stopped at fast_hot with no load, with a time step too
* small at vref 1.44 us into the run. 1 ns goes through at every corner.
tran 0.5n 3.6u 0 1n

meas tran t_en      when v(en) = $&half rise=1
meas tran t_pg      when v(pg) = $&half rise=1
meas tran vout_pg   find v(vout) when v(pg) = $&half rise=1
meas tran vout_peak max v(vout) from=0.1u to=3.6u
meas tran vout_end  avg v(vout) from=3.4u to=3.6u

let t_wake = (t_pg - t_en) * 1e6
let overshoot = 100 * (vout_peak - vout_end) / vout_end
echo "t_wake = $&t_wake"
echo "overshoot = $&overshoot"
echo "vout_end = $&vout_end"
echo "vout_at_pg = $&vout_pg"

* pg's levels against vddl, so that a fight on the pin shows as a figure
meas tran pg_low  avg v(pg) from=50n to=100n   > /dev/null
meas tran pg_high avg v(pg) from=3.4u to=3.6u  > /dev/null
let pg_high_drop = abs($&vddl_level - pg_high)
let pg_low_rise  = abs(pg_low)
let pg_drive_mv  = 1e3 * ((pg_high_drop gt pg_low_rise) * pg_high_drop + (pg_high_drop le pg_low_rise) * pg_low_rise)
echo "pg_high_v = $&pg_high"
echo "pg_low_v = $&pg_low"
echo "pg_drive_mv = $&pg_drive_mv"

set wr_singlescale
set wr_vecnames
wrdata wake_waves.txt v(vout) v(pg) v(en) v(xmacro.bias_en) v(xmacro.amp_en) v(xmacro.pass_en) v(xmacro.gate)
.endc

.end

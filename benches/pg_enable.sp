* ==============================================================================
* pg_enable.sp : power-good at enable with VOUT held, and its fall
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
.param level = 0

.csparam half       = {vddl / 2}
.csparam vddl_level = {vddl}
.csparam hold_level = {level}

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
vclock   clk_in   0  pulse(0 {vddl} 25n 0.2n 0.2n 24.8n 50n)
rclock   clk_in   clk    1k
* Wire of the clock net, about 200 um at 0.1 fF/um. Without it a run stopped
* with a time step too small on clk as bad cleared the sequencer's flops.
cclock   clk      0      20f
vreset   rst_in   0  pwl(0 0  50n 0  50.2n {vddl})
rreset   rst_in   rst_n  1k
venable  en_in    0  pwl(0 0  100n 0  100.2n {vddl})
renable  en_in    en     1k

* ------------------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------------------
xmacro  vin 0 vout vddl vref ibias clk rst_n en trim1 trim0 pg  snap_rail

xload_cap  vout  0  cap_cmim  w=182.5u  l=182.5u
* next stage of pg, a kit inverter (pins Y A VDD VSS)
xpg_load   pg_load  pg  vddl  0  sg13g2_inv_1

* The bench supply holds VOUT at the level through 1 kohm and stays connected
* after the wake, where the pass device takes over. Each level is a run of its
* own, set by the rows' at list.
vhold    hold     0  {level}
rhold    hold     vout  1k

* From 2.6 us a bench source pulls VOUT toward 1.0 V through 0.1 ohm, with a
* 100 ns edge on its enable. It beats the pass device at full drive, so VOUT
* stays under the trip. The one-sided pull is rounded over about 1 mV. With
* the current limit VOUT settles 2 mV above 1.0 V, and a hard max() there
* stopped the run at VIN 3.3 V on a timestep too small.
vpull_on pull_on  0  pwl(0 0  2.6u 0  2.7u 1)
bpull    vout     0  i = v(pull_on) * 0.5 * (v(vout) - 1.0 + sqrt((v(vout) - 1.0) * (v(vout) - 1.0) + 1e-6)) / 0.1

* reltol 1e-3 takes half the time of 1e-4 on the whole macro, with the
* sequencer as transistors, and moved no figure by more than 0.2 mV.
.option method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save vout pg
* A 2 ns maximum step stopped one run with a time step too small at a clock
* edge of the standard-cell sequencer, and 1 ns went through.
tran 0.5n 3.2u 0 1n

* pg is judged high above half of vddl, VOUT low under 92% of 1.20 V. Only
* the 350 ns after VOUT falls under the pull may hold pg high while VOUT is
* low, and a VOUT still under the trip at the pull is judged over the run.
meas tran pg_at_pull   find v(pg)   at=2.6u > /dev/null
meas tran vout_at_pull find v(vout) at=2.6u > /dev/null
let t_pull_cross = 2.25u
if vout_at_pull gt 1.104
  meas tran t_pull_cross when v(vout) = 1.104 fall=last > /dev/null
end
let pg_while_low = (v(pg) gt $&half) * (v(vout) lt 1.104)
let before_pull  = time lt 2.6u
let after_fall   = time gt (t_pull_cross + 350n)
let pg_false     = vecmax(pg_while_low * (before_pull + after_fall))

* The fall is timed wherever pg was up before the pull. A level from which
* the loop takes over late leaves pg low, with no fall to time, but a wake
* from 0 V that never raised pg fails.
let pg_was_high = pg_at_pull gt $&half
let t_fall      = 0
if pg_was_high
  meas tran t_fall trig v(vout) val=1.104 fall=last targ v(pg) val=$&half fall=last > /dev/null
end
let from_zero  = $&hold_level eq 0
let pg_fall_ns = t_fall * 1e9 + from_zero * (1 - pg_was_high) * 1e6
echo "pg up before the pull: $&pg_was_high"
echo "pg_false = $&pg_false"
echo "pg_fall_ns = $&pg_fall_ns"

* pg's levels against vddl, so that a fight on the pin shows as a figure. The
* high level counts only where pg rose before the pull.
meas tran pg_low  avg v(pg) from=50n to=100n   > /dev/null
meas tran pg_high avg v(pg) from=2.5u to=2.6u  > /dev/null
let pg_high_drop = abs($&vddl_level - pg_high) * pg_was_high
let pg_low_rise  = abs(pg_low)
let pg_drive_mv  = 1e3 * ((pg_high_drop gt pg_low_rise) * pg_high_drop + (pg_high_drop le pg_low_rise) * pg_low_rise)
echo "pg_high_v = $&pg_high"
echo "pg_low_v = $&pg_low"
echo "pg_drive_mv = $&pg_drive_mv"
.endc

.end

* ==============================================================================
* short.sp : whole circuit at 10 mA through a 2 us output short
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
xpg_load   pg_load  pg  vddl  0  sg13g2_inv_1

* The short is a 1 ohm conductance to ground from 2.5 to 4.5 us with 2 ns
* edges, about 0.7 us after pg rises at the slowest corner.
vshort_on  short_on  0  pwl(0 0  2.5u 0  2.502u 1  4.5u 1  4.502u 0)
bshort     vout      0  i = v(short_on) * v(vout) / 1

* reltol 1e-3 as in the wake bench, which it repeats up to the short
.option method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save vout pg i(vsupply)
* the wake bench's step, which runs through the sequencer's clock edges
tran 0.5n 6.55u 0 1n

* ------------------------------------------------------------------------------
* Input current in the short
* ------------------------------------------------------------------------------
* Supply current leaves the source's plus node, so it reads negative.
let supply_ma = -i(vsupply) * 1e3
meas tran iin_short_ma     max supply_ma from=2.5u to=4.5u > /dev/null
meas tran iin_short_avg_ma avg supply_ma from=3.5u to=4.5u > /dev/null

* ------------------------------------------------------------------------------
* Power good
* ------------------------------------------------------------------------------
* pg is judged high above half of vddl, VOUT low under 92% of 1.20 V.
meas tran pg_high_v  avg v(pg) from=2.4u to=2.5u > /dev/null
meas tran pg_low_v   avg v(pg) from=4.4u to=4.5u > /dev/null
meas tran t_cross    when v(vout) = 1.104 fall=1 td=2.4u > /dev/null

* Only the 350 ns after the crossing may hold pg high while VOUT is low.
let pg_while_low = (v(pg) gt $&half) * (v(vout) lt 1.104)
let outside_fall = (time lt t_cross) + (time gt (t_cross + 350n))
let pg_false     = vecmax(pg_while_low * outside_fall)

* A wake that never raised pg leaves no fall to time, which fails.
let pg_fall_ns = 1e6
if pg_high_v gt $&half
  meas tran t_pg_fall when v(pg) = $&half fall=1 td=2.4u > /dev/null
  let pg_lag     = t_pg_fall - t_cross
  let pg_fall_ns = (pg_lag gt 0) * pg_lag * 1e9
end

* ------------------------------------------------------------------------------
* Release
* ------------------------------------------------------------------------------
meas tran release_peak_v max v(vout) from=4.5u to=6.55u > /dev/null
meas tran vout_end       avg v(vout) from=6.45u to=6.55u > /dev/null

* pg's levels against vddl, so that a fight on the pin shows as a figure
let pg_high_drop = abs($&vddl_level - pg_high_v)
let pg_low_rise  = abs(pg_low_v)
let pg_drive_mv  = 1e3 * ((pg_high_drop gt pg_low_rise) * pg_high_drop + (pg_high_drop le pg_low_rise) * pg_low_rise)

echo "iin_short_ma = $&iin_short_ma"
echo "iin_short_avg_ma = $&iin_short_avg_ma"
echo "release_peak_v = $&release_peak_v"
echo "pg_fall_ns = $&pg_fall_ns"
echo "pg_false = $&pg_false"
echo "pg_high_v = $&pg_high_v"
echo "pg_low_v = $&pg_low_v"
echo "vout_end = $&vout_end"
echo "pg_drive_mv = $&pg_drive_mv"
.endc

.end

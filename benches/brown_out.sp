* ==============================================================================
* brown_out.sp : whole circuit at 10 mA through a VIN brown-out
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
* After the wake, VIN falls to 0.6 V in 1.5 us from 3 us, stays there for 3 us
* and rises again in 1.5 us.
vsupply  vin      0  pwl(0 {vdd}  3u {vdd}  4.5u 0.6  7.5u 0.6  9u {vdd})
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
save vout pg
* A 2 ns maximum step stopped one run with a time step too small at a clock
* edge of the standard-cell sequencer, and 1 ns went through.
tran 0.5n 11u 0 1n

* pg is judged high above half of vddl, VOUT low under 92% of 1.20 V
meas tran t_cross    when v(vout) = 1.104 fall=1 td=2.5u > /dev/null
meas tran t_pg_fall  when v(pg) = $&half fall=1 td=2.5u > /dev/null
meas tran vout_end   avg v(vout) from=10.8u to=11u > /dev/null

* Only the 350 ns after the crossing may hold pg high while VOUT is low.
let pg_while_low = (v(pg) gt $&half) * (v(vout) lt 1.104)
let outside_fall = (time lt t_cross) + (time gt (t_cross + 350n))
let pg_false     = vecmax(pg_while_low * outside_fall)

* pg may fall before VOUT crosses, as the comparator loses its headroom.
let pg_lag     = t_pg_fall - t_cross
let pg_fall_ns = (pg_lag gt 0) * pg_lag * 1e9
echo "pg_fall_ns = $&pg_fall_ns"
echo "pg_false = $&pg_false"
echo "vout_end = $&vout_end"

* pg's levels against vddl, so that a fight on the pin shows as a figure
meas tran pg_low  avg v(pg) from=50n to=100n > /dev/null
meas tran pg_high avg v(pg) from=2.8u to=3u > /dev/null
let pg_high_drop = abs($&vddl_level - pg_high)
let pg_low_rise  = abs(pg_low)
let pg_drive_mv  = 1e3 * ((pg_high_drop gt pg_low_rise) * pg_high_drop + (pg_high_drop le pg_low_rise) * pg_low_rise)
echo "pg_high_v = $&pg_high"
echo "pg_low_v = $&pg_low"
echo "pg_drive_mv = $&pg_drive_mv"
.endc

.end

* ==============================================================================
* vin_absent.sp : power-good with VIN absent, then ramped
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

.param vdd       = 1.8
.param vddl      = 1.2
.param iload     = 0.01
.param vin_final = 1.62

.csparam half       = {vddl / 2}
.csparam vddl_level = {vddl}

* ------------------------------------------------------------------------------
* Supplies, reference and static controls
* ------------------------------------------------------------------------------
* VIN stays at 0 for 2 us and then ramps in 1 us to the lowest input of the
* range, which a row of the high range sets through vin_final.
vsupply  vin      0  pwl(0 0  2u 0  3u {vin_final})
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
tran 0.5n 7u 0 2n

* pg is judged high above half of vddl, VOUT low under 92% of 1.20 V
let pg_while_low = (v(pg) gt $&half) * (v(vout) lt 1.104)
let pg_false = vecmax(pg_while_low)
meas tran vout_end avg v(vout) from=6.8u to=7u
echo "pg_false = $&pg_false"
echo "vout_final = $&vout_end"

* pg's levels against vddl, so that a fight on the pin shows as a figure
meas tran pg_low  avg v(pg) from=1.5u to=2u > /dev/null
meas tran pg_high avg v(pg) from=6.8u to=7u > /dev/null
let pg_high_drop = abs($&vddl_level - pg_high)
let pg_low_rise  = abs(pg_low)
let pg_drive_mv  = 1e3 * ((pg_high_drop gt pg_low_rise) * pg_high_drop + (pg_high_drop le pg_low_rise) * pg_low_rise)
echo "pg_high_v = $&pg_high"
echo "pg_low_v = $&pg_low"
echo "pg_drive_mv = $&pg_drive_mv"
.endc

.end

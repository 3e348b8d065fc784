* ==============================================================================
* step_pg.sp : load step from 0.1 to 10 mA at power-good's rise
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

.csparam half = {vddl / 2}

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
* next stage of pg, a kit inverter (pins Y A VDD VSS)
xpg_load   pg_load  pg  vddl  0  sg13g2_inv_1

* The step starts at pg's rise. A bench current charges cstep once pg passes
* half of vddl, so step ramps linearly from 0 to 1 V in 100 ns and then holds,
* and the load follows it from 0.1 to 10 mA. The sink fades below 20 mV, so
* that VOUT starts from 0 V.
bstep      0     step  i = 10u * (1 + tanh((v(pg) - {vddl / 2}) / 0.02)) / 2
cstep      step  0     1p
rstep      step  0     1g
bload      vout  0     i = (0.1m + 9.9m * min(v(step), 1)) * v(vout) / sqrt(v(vout) * v(vout) + 4e-4)

* reltol 1e-3 takes half the time of 1e-4 on the whole macro, with the
* sequencer as transistors, and moved no figure by more than 0.2 mV.
.option method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save vout pg step
tran 0.5n 3u 0 1n

* Measures write to /dev/null, so that only the figures print as name = value.
meas tran t_pg         when v(pg) = $&half rise=1               > /dev/null
meas tran vout_at_pg   find v(vout) when v(pg) = $&half rise=1  > /dev/null
let t_window = t_pg + 1u
meas tran vout_minimum min v(vout) from=$&t_pg to=$&t_window    > /dev/null
let t_pg_settled = t_pg + 20n
meas tran pg_after     min v(pg)   from=$&t_pg_settled to=3u    > /dev/null
meas tran step_end     find v(step) at=3u                       > /dev/null

* The figures are void unless the load has reached 10 mA within the run.
let step_done         = step_end gt 0.99
let undershoot_at_pg  = (vout_at_pg - vout_minimum) * 1e3 + (1 - step_done) * 1e6
let pg_dropped_at_pg  = pg_after lt $&half
echo "vout_at_pg = $&vout_at_pg"
echo "vout_minimum_v = $&vout_minimum"
echo "undershoot_at_pg = $&undershoot_at_pg"
echo "pg_dropped_at_pg = $&pg_dropped_at_pg"
.endc

.end

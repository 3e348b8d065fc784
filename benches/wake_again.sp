* ==============================================================================
* wake_again.sp : second wake-up after a power-down under load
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

.param vdd         = 1.8
.param vddl        = 1.2
.param iload       = 0.01
.param iload_after = 0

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
* The first wake is the wake bench's. en falls at 2.2 us, about 0.4 us after
* pg rises at the slowest corner, and rises again 0.4 us later.
vclock   clk_in   0  pulse(0 {vddl} 25n 0.2n 0.2n 24.8n 50n)
rclock   clk_in   clk    1k
cclock   clk      0      20f
vreset   rst_in   0  pwl(0 0  50n 0  50.2n {vddl})
rreset   rst_in   rst_n  1k
venable  en_in    0  pwl(0 0  100n 0  100.2n {vddl}  2.2u {vddl}  2.2002u 0  2.6u 0  2.6002u {vddl})
renable  en_in    en     1k

* ------------------------------------------------------------------------------
* Macro and load
* ------------------------------------------------------------------------------
xmacro  vin 0 vout vddl vref ibias clk rst_n en trim1 trim0 pg  snap_rail

xload_cap  vout  0  cap_cmim  w=182.5u  l=182.5u
* The load is drawn through the power-down and falls to iload_after 100 ns
* after en, while the macro is off. It fades below 20 mV, as in the wake bench.
vload_level  load_level  0  pwl(0 {iload}  2.3u {iload}  2.31u {iload_after})
bload        vout  0  i = v(load_level) * v(vout) / sqrt(v(vout) * v(vout) + 4e-4)
xpg_load     pg_load  pg  vddl  0  sg13g2_inv_1

* reltol 1e-3 as in the wake bench
.option method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save vout pg en xmacro.pass_en
* the wake bench's step, which runs through the sequencer's clock edges
tran 0.5n 4.8u 0 1n

* ------------------------------------------------------------------------------
* Second wake
* ------------------------------------------------------------------------------
meas tran t_en         when v(en) = $&half rise=1 td=2.6u > /dev/null
meas tran t_pass_en    when v(xmacro.pass_en) = $&half rise=1 td=2.6u > /dev/null
meas tran vout_off     find v(vout) at=2.6u > /dev/null
meas tran vout_jump    max v(vout) from=2.6u to=t_pass_en > /dev/null
meas tran vout_peak    max v(vout) from=2.6u to=4.8u > /dev/null
meas tran vout_end     avg v(vout) from=4.6u to=4.8u > /dev/null
let overshoot = 100 * (vout_peak - vout_end) / vout_end

* A wake that never raises pg leaves no time, which fails the wake row.
let t_wake    = 1e3
let vout_at_pg = 0
meas tran pg_end avg v(pg) from=4.6u to=4.8u > /dev/null
if pg_end gt $&half
  meas tran t_pg    when v(pg) = $&half rise=1 td=2.6u > /dev/null
  meas tran vout_pg find v(vout) when v(pg) = $&half rise=1 td=2.6u > /dev/null
  let t_wake     = (t_pg - t_en) * 1e6
  let vout_at_pg = vout_pg
end

* ------------------------------------------------------------------------------
* Power good against the trip
* ------------------------------------------------------------------------------
* pg is judged high above half of vddl, VOUT low under 92% of 1.20 V. Only the
* 350 ns after VOUT falls under the trip at the power-down may hold pg high
* while VOUT is low. In the second wake nothing pulls VOUT down, so every
* nanosecond that pg stands over a low VOUT is counted.
meas tran t_cross when v(vout) = 1.104 fall=1 td=2.2u > /dev/null
let pg_while_low = (v(pg) gt $&half) * (v(vout) lt 1.104)
let counted      = (time gt 2.2u) * ((time lt t_cross) + (time gt (t_cross + 350n)))
let pg_false     = integ(pg_while_low * counted)
let last         = length(pg_false) - 1
let pg_false_ns  = 1e9 * pg_false[last]

echo "vout_off_v = $&vout_off"
echo "vout_before_pass_en_v = $&vout_jump"
echo "overshoot = $&overshoot"
echo "vout_end = $&vout_end"
echo "t_wake = $&t_wake"
echo "vout_at_pg = $&vout_at_pg"
echo "pg_false_ns = $&pg_false_ns"
.endc

.end

* ==============================================================================
* dc.sp : output voltage at four load points, settled transient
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
* Every supply ramps up from 0 V, so the first time point is the trivial
* all-zero solution. The operating point search of the whole core falls back
* to a transient at some corners, which can leave a latch metastable, so each
* load point is read from a transient once it has settled instead.
vsupply  vin      0  pwl(0 0  1u {vdd})
vlogic   vddl     0  pwl(0 0  1u {vddl})
vrefsrc  vref_in  0  pwl(0 0  1u 0.6)
rref     vref_in  vref  1k
ibiassrc vin      ibias  2u

vhigh    high     0  pwl(0 0  1u {vddl})
rtrim1   high     trim1    1k
rtrim0   0        trim0    1k

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
* Released in the sequencer's order, 200 ns apart with 1 ns edges
vbias_source  bias_source  0  pwl(0 0  2u 0  2.001u {vddl})
vamp_source   amp_source   0  pwl(0 0  2.2u 0  2.201u {vddl})
vpass_source  pass_source  0  pwl(0 0  2.4u 0  2.401u {vddl})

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

* The load steps through 0, 0.1, 1 and 10 mA, each held 6 us, with 100 ns
* edges. The sink fades below 20 mV, so that it cannot pull VOUT below ground.
vload_set  load_set  0  pwl(0 0  10u 0  10.1u 0.1m  16u 0.1m  16.1u 1m
+                            22u 1m  22.1u 10m  28u 10m)
bload      vout  0  i = ({iload} + v(load_set)) * v(vout) / sqrt(v(vout) * v(vout) + 4e-4)
cbad       bad   0  5f

.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save vout
* A 20 ns maximum step stopped at slow_cold during the wake with a time step
* too small at vref. 5 ns goes through at every corner of both ranges, takes
* under half the time of 2 ns, and moved no figure by 0.1 mV.
tran 5n 28u 0 5n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Each point is the mean over the last 0.5 us of its plateau. The drift is the
* largest change between the last two 0.5 us windows of a plateau, which shows
* that every point had settled.
* Measures write to /dev/null, so that only the figures print as name = value.
let drift = 0
foreach end 10u 16u 22u 28u
  let late_start  = $end - 0.5u
  let early_start = $end - 1u
  meas tran vout_late  avg v(vout) from=$&late_start  to=$end        > /dev/null
  meas tran vout_early avg v(vout) from=$&early_start to=$&late_start > /dev/null
  let change = abs(vout_late - vout_early)
  if change > drift
    let drift = change
  end
  echo "vout = $&vout_late"
end
let drift_uv = drift * 1e6
echo "vout_drift_uv = $&drift_uv"
.endc

.end

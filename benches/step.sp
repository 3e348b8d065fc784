* ==============================================================================
* step.sp : load step and release with 100 ns edges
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

.csparam vddl_half = {vddl/2}

* 1 writes the waveforms, with the transient path's device currents, for the
* plot of make step-plot; it needs signoff sim --schematic for the device names.
.param detail = 0
.csparam detail_waves = {detail}

* ------------------------------------------------------------------------------
* Supplies, reference and static controls
* ------------------------------------------------------------------------------
* Every supply ramps up from 0 V and the enables follow in the sequencer's
* order, so the run starts from the trivial all-zero solution. The operating
* point search of the whole core fell back to a transient at slow_cold with
* VIN 1.98 V, which can leave a latch metastable.
vsupply  vin      0  pwl(0 0  1u {vdd})
vlogic   vddl     0  pwl(0 0  1u {vddl})
vrefsrc  vref_in  0  pwl(0 0  1u 0.6)
rref     vref_in  vref  1k
ibiassrc vin      ibias  2u

vhigh    high     0  pwl(0 0  1u {vddl})
rtrim1   high     trim1    1k
rtrim0   0        trim0    1k

* enables 200 ns apart with 1 ns edges, through the logic's output resistance
vbias_source  bias_source  0  pwl(0 0  2u 0  2.001u {vddl})
vamp_source   amp_source   0  pwl(0 0  2.2u 0  2.201u {vddl})
vpass_source  pass_source  0  pwl(0 0  2.4u 0  2.401u {vddl})
rbias    bias_source  bias_en  1k
ramp     amp_source   amp_en   1k
rpg      amp_source   pg_en    1k
rpass    pass_source  pass_en  1k

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------
xcore  vin 0 vout vddl vref ibias trim1 trim0 bias_en amp_en pass_en pg_en bad
+      gate gate fb fb  snap_rail_core

xload_cap  vout      0  cap_cmim  w=182.5u  l=182.5u

* The load follows load_set at 1 A per volt. It steps from 0.1 to 10 mA at
* 10 us and falls to 0 at 17 us, each with a 100 ns edge. The sink fades
* below 20 mV, so that it cannot pull VOUT below ground during power-up.
vload_set  load_set  0  pwl(0 0.1m  10u 0.1m  10.1u 10m  17u 10m  17.1u 0)
bload      vout      0  i = ({iload} + v(load_set)) * v(vout) / sqrt(v(vout) * v(vout) + 4e-4)
cbad       bad       0  5f

.option method=gear reltol=1e-4 rshunt=1e12 itl1=500

.control
set num_threads=1
save vout gate bad i(vsupply)
if $&detail_waves > 0
  save @n.xcore.xfastpath.xf_sink.nsg13_hv_nmos[ids] @n.xcore.xfastpath.xr_pull.nsg13_hv_pmos[ids]
  save @n.xcore.xfastpath.xr_clamp.nsg13_hv_nmos[ids] @n.xcore.xfastpath.xr_sink.nsg13_hv_nmos[ids]
end
tran 1n 25u 0 5n

* ------------------------------------------------------------------------------
* Step, 0.1 to 10 mA
* ------------------------------------------------------------------------------
* Measures write to /dev/null, so that only the figures print as name = value.
* The gate slew is the steepest fall in the first microsecond of the step.
let gate_slope = deriv(v(gate))
meas tran vout_before  find v(vout)     at=10u             > /dev/null
meas tran vout_minimum min  v(vout)     from=10u to=17u    > /dev/null
meas tran vout_loaded  avg  v(vout)     from=16.5u to=17u  > /dev/null
meas tran gate_fastest min  gate_slope  from=10u to=11u    > /dev/null
meas tran bad_peak     max  v(bad)      from=10u to=17u    > /dev/null

* VIN current stands for the pass current, which is all of it but the 1/13.3
* share of the drive diode and the bias. Supply current leaves the source's
* plus node, so it reads negative.
let supply_ma = -i(vsupply) * 1e3
meas tran supply_before avg supply_ma from=9.5u to=10u    > /dev/null
meas tran supply_loaded avg supply_ma from=16.5u to=17u   > /dev/null
let supply_tenth = supply_before + 0.1 * (supply_loaded - supply_before)
meas tran t_tenth when supply_ma=$&supply_tenth rise=1 td=10u > /dev/null

* return within 12 mV of the loaded level, for good
let vout_error = abs(v(vout) - vout_loaded)
meas tran t_return when vout_error=0.012 cross=last from=10u to=17u > /dev/null

* ------------------------------------------------------------------------------
* Release, 10 mA to 0
* ------------------------------------------------------------------------------
meas tran vout_peak    max  v(vout)     from=17u to=25u    > /dev/null

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The charge lost is the undershoot times the nominal 50 pF load (0.05 pC per
* mV), which is what the load capacitor gives up before the pass device
* catches up.
let undershoot          = (vout_before - vout_minimum) * 1e3
let gate_slew_v_per_us  = -gate_fastest * 1e-6
let charge_lost_pc      = 0.05 * undershoot
let pass_delay_ns       = (t_tenth - 10u) * 1e9
let return_ns           = (t_return - 10u) * 1e9
let release_peak_v      = vout_peak
let pg_dropped          = bad_peak gt vddl_half
echo "undershoot = $&undershoot"
echo "gate_slew_v_per_us = $&gate_slew_v_per_us"
echo "charge_lost_pc = $&charge_lost_pc"
echo "pass_delay_ns = $&pass_delay_ns"
echo "return_ns = $&return_ns"
echo "release_peak_v = $&release_peak_v"
echo "pg_dropped = $&pg_dropped"

if $&detail_waves > 0
  set wr_singlescale
  set wr_vecnames
  let sink_ma  = @n.xcore.xfastpath.xf_sink.nsg13_hv_nmos[ids] * 1e3
  let pull_ma  = @n.xcore.xfastpath.xr_pull.nsg13_hv_pmos[ids] * 1e3
  let clamp_ma = (@n.xcore.xfastpath.xr_clamp.nsg13_hv_nmos[ids] + @n.xcore.xfastpath.xr_sink.nsg13_hv_nmos[ids]) * 1e3
  wrdata step_waves.txt v(vout) v(gate) supply_ma sink_ma pull_ma clamp_ma
end
.endc

.end

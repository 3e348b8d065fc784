* ==============================================================================
* lshift.sp : level shifter delay and forced-off bench
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.include ../spice/lshift.sp

.param vdd  = 1.8
.param vddl = 1.2

.csparam vdd_half  = {vdd/2}
.csparam vddl_half = {vddl/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvin   vin   0  {vdd}
vvddl  vddl  0  {vddl}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* in goes high once while ok is low, toggles with ok high, and is left high
* when ok falls at 520 ns, so both forced cases are seen
vin_source  in_source  0  pwl(0 0  20n 0  21n {vddl}  80n {vddl}  81n 0
+                              200n 0  201n {vddl}  400n {vddl}  401n 0
+                              450n 0  451n {vddl})
rin         in_source  in  1k

vok_source  ok_source  0  pwl(0 0  100n 0  101n {vdd}  520n {vdd}  521n 0)
rok         ok_source  ok  1k

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
xdut  vin 0 vddl in ok out  lshift

* next stage: an hv inverter input
xmn_load  out_load  out  0    0    sg13_hv_nmos  w=2u  l=0.45u  ng=1  as=0.60p  ad=0.60p  ps=4.6u  pd=4.6u
xmp_load  out_load  out  vin  vin  sg13_hv_pmos  w=4u  l=0.4u   ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u

.option method=gear reltol=1e-4

.control
set num_threads=1
save in out ok
tran 0.1n 600n

meas tran out_forced_start find v(out) at=70n
meas tran out_latched      find v(out) at=500n
meas tran out_forced_late  find v(out) at=580n
meas tran t_rise trig v(in) val=$&vddl_half td=150n rise=1 targ v(out) val=$&vdd_half td=150n rise=1
meas tran t_fall trig v(in) val=$&vddl_half td=150n fall=1 targ v(out) val=$&vdd_half td=150n fall=1

let t_rise_ns = t_rise*1e9
let t_fall_ns = t_fall*1e9
let out_forced = max(out_forced_start, out_forced_late)
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "out_latched = $&out_latched"
echo "out_forced = $&out_forced"
.endc

.end

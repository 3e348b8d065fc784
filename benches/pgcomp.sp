* ==============================================================================
* pgcomp.sp : power-good trip, hysteresis, deglitch and current bench
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/divider.sp
.include ../spice/pgcomp.sp

.param vdd  = 1.8
.param vddl = 1.2

.csparam vdd_half  = {vdd/2}
.csparam vddl_half = {vddl/2}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The supplies ramp up from 0 V in 0.2 us, so the run starts from the trivial
* all-zero solution, which the operating point search of the comparator's
* latch-like stages otherwise reached only through the transient fallback.
vvin    vin    0  pwl(0 0  0.2u {vdd})
vvddl   vddl   0  pwl(0 0  0.2u {vddl})
vvref   vref   0  0.6

* The bias diode has its own VIN source, so i(vvin) is the comparator alone.
* It is one unit of the bias block's PMOS diode, at 1 uA from 1 us.
vvin_bias  vin_bias  0  pwl(0 0  0.2u {vdd})
xmp_bias   pbias  pbias  vin_bias  vin_bias  sg13_hv_pmos  w=2u  l=4u  ng=1  as=0.60p  ad=0.60p  ps=4.6u  pd=4.6u
ibias      pbias  0      pwl(0 0  1u 0  1.01u 1u)

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The bias starts at 1 us and pg_en rises at 3 us. VOUT then holds 1.2 V, dips
* to 1.0 V for 150 ns at 10 us, steps to 1.0 V from 14 to 18 us with a 100 ns
* pulse back to 1.2 V at 15.5 us, and ramps down and up at 4 mV/us.
vpg_en_source  pg_en_source  0  pwl(0 0  3u 0  3.01u {vdd})
rpg_en         pg_en_source  pg_en  1k

vvout   vout  0  pwl(0 1.2  10u 1.2  10.01u 1.0  10.15u 1.0  10.16u 1.2
+                    14u 1.2  14.01u 1.0  15.5u 1.0  15.51u 1.2  15.6u 1.2  15.61u 1.0
+                    18u 1.0  18.01u 1.2
+                    20u 1.2  70u 1.0  120u 1.2)

* ------------------------------------------------------------------------------
* Divider, device under test and its load
* ------------------------------------------------------------------------------
vtrim1  trim1  0  {vddl}
xdivider  vout 0 fb tap trim1 0  divider

xdut  vin 0 vddl vref tap pbias pg_en bad  pgcomp

* next stage: the sequencer's clear input
xload  bad_n  bad  vddl  0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* VIN absent: every VIN-domain node at 0 V, vddl up
* ------------------------------------------------------------------------------
xdut_absent  0 0 vddl vref 0 0 0 bad_absent  pgcomp
xload_absent  bad_absent_n  bad_absent  vddl  0  sg13g2_inv_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save vout tap pg_en bad bad_absent xdut.good_raw i(vvin) i(vvddl)
tran 2n 120u 0 20n

* unbiased, disabled, enabled and bad-state current
meas tran iin_off       avg i(vvin) from=0.5u to=1u
meas tran iin_disabled  avg i(vvin) from=2u to=3u
meas tran iin_good      avg i(vvin) from=8u to=10u
meas tran iin_bad       avg i(vvin) from=16.5u to=18u
meas tran iddl_good     avg i(vvddl) from=8u to=10u
meas tran iddl_bad      avg i(vvddl) from=16.5u to=18u
meas tran bad_disabled  find v(bad) at=2.9u
meas tran bad_enabled   find v(bad) at=9.9u

* 150 ns dip
meas tran bad_pulse_max max v(bad) from=10u to=13u

* 100 ns pulse toward good
meas tran bad_pulse_min min v(bad) from=15.5u to=17.5u

* step below the trip and back
meas tran t_bad_rise  trig v(vout) val=1.104 fall=1 td=13u targ v(bad) val=$&vddl_half rise=1 td=13u
meas tran t_bad_fall  trig v(vout) val=1.104 rise=1 td=17u targ v(bad) val=$&vddl_half fall=1 td=17u

* slow ramps, read before the deglitch
meas tran trip_fall_v find v(vout) when v(xdut.good_raw)=$&vdd_half fall=1 td=20u
meas tran trip_rise_v find v(vout) when v(xdut.good_raw)=$&vdd_half rise=1 td=70u

meas tran bad_vin_absent find v(bad_absent) at=119u

* supply current flows out of the source's plus node, so it reads negative
let idd_ua             = -iin_good*1e6
let idd_bad_ua         = -iin_bad*1e6
let idd_off_ua         = -iin_off*1e6
let idd_disabled_ua    = -iin_disabled*1e6
let iddl_ua            = -iddl_good*1e6
let iddl_bad_ua        = -iddl_bad*1e6
let hysteresis_mv      = (trip_rise_v - trip_fall_v)*1e3
let t_deglitch_ns      = t_bad_rise*1e9
let t_recover_ns       = t_bad_fall*1e9
let pulse_150ns_passed = bad_pulse_max gt $&vddl_half
let good_pulse_passed  = bad_pulse_min lt $&vddl_half
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "t_deglitch_ns = $&t_deglitch_ns"
echo "t_recover_ns = $&t_recover_ns"
echo "pulse_150ns_passed = $&pulse_150ns_passed"
echo "good_pulse_passed = $&good_pulse_passed"
echo "idd_ua = $&idd_ua"
echo "idd_bad_ua = $&idd_bad_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_disabled_ua = $&idd_disabled_ua"
echo "iddl_ua = $&iddl_ua"
echo "iddl_bad_ua = $&iddl_bad_ua"
echo "bad_enabled_v = $&bad_enabled"
echo "bad_disabled_v = $&bad_disabled"
echo "bad_vin_absent = $&bad_vin_absent"
.endc

.end

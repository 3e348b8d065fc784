* ==============================================================================
* vddlok.sp : vddl detector trip, current and power-up bench
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/vddlok.sp

.param vdd  = 1.8
.param vddl = 1.2

.csparam vdd_half = {vdd/2}

* ------------------------------------------------------------------------------
* Trip and current: VIN steady, vddl swept or stepped
* ------------------------------------------------------------------------------
vvin   vin   0  {vdd}
vvddl  vddl  0  pwl(0 0  5u 0  6u {vddl})

xdut  vin 0 vddl ok  vddlok

* next stage: four level shifter footers
xmn_load1  0  ok  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_load2  0  ok  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_load3  0  ok  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_load4  0  ok  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u

* ------------------------------------------------------------------------------
* Power-up with vddl absent: VIN ramps in 1 us and in 100 us
* ------------------------------------------------------------------------------
vvin_fast  vin_fast  0  pwl(0 0  1u 0  2u {vdd})
xdut_fast  vin_fast 0 0 ok_fast  vddlok

xmn_fast1  0  ok_fast  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_fast2  0  ok_fast  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_fast3  0  ok_fast  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_fast4  0  ok_fast  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u

vvin_slow  vin_slow  0  pwl(0 0  1u 0  101u {vdd})
xdut_slow  vin_slow 0 0 ok_slow  vddlok

xmn_slow1  0  ok_slow  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_slow2  0  ok_slow  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_slow3  0  ok_slow  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_slow4  0  ok_slow  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u

.option method=gear reltol=1e-4

.control
set num_threads=1
save vddl ok ok_fast ok_slow i(vvin)

* static trip
* Near the trip the sense node moves on nanoamps, so a ramp would read its
* delay as hysteresis. The trip is taken from DC sweeps in both directions.
dc vvddl 0 1.4 2m
meas dc trip_v when v(ok)=$&vdd_half rise=1
set trip_rise = "$&trip_v"
dc vvddl 1.4 0 -2m
meas dc trip_fall_v when v(ok)=$&vdd_half fall=1
let hysteresis_mv = ($trip_rise - trip_fall_v)*1e3
echo "trip_v = $trip_rise"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"

* current and power-up
tran 10n 110u 0 0.2u
meas tran ok_up_v       find v(ok) at=100u
meas tran ok_rise       when v(ok)=$&vdd_half rise=1
meas tran iin           avg i(vvin) from=60u to=100u
meas tran ok_fast_max   max v(ok_fast) from=0 to=110u
meas tran ok_slow_max   max v(ok_slow) from=0 to=110u

* supply current flows out of the source's plus node, so it reads negative
let idd_ua = -iin*1e6
let ok_delay_us = (ok_rise - 5u)*1e6
echo "ok_up_v = $&ok_up_v"
echo "ok_delay_us = $&ok_delay_us"
echo "idd_ua = $&idd_ua"
echo "ok_ramp_1us_v = $&ok_fast_max"
echo "ok_ramp_100us_v = $&ok_slow_max"
.endc

.end

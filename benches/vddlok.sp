* ==============================================================================
* vddlok.sp : vddl detector trip, current and power-up bench
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/vddlok.sp

.param vdd  = 1.8
.param vddl = 1.2

.csparam vdd_half = {vdd/2}

* ------------------------------------------------------------------------------
* Trip and current: VIN steady, vddl swept or stepped
* ------------------------------------------------------------------------------
* The running detector has the shifted bias_en at VIN. The one in power-down
* has it at vss and shares vddl, with its own supply to count its current.
vvin   vin   0  {vdd}
vvddl  vddl  0  pwl(0 0  5u 0  6u {vddl})

xdut  vin 0 vddl vin ok  vddlok

vvin_down  vin_down  0  {vdd}
xdut_down  vin_down 0 vddl 0 ok_down  vddlok

* next stage: four level shifter footers
xmn_load1  0  ok  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_load2  0  ok  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_load3  0  ok  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_load4  0  ok  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u

xmn_down1  0  ok_down  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u

* ------------------------------------------------------------------------------
* vddl lost while running: vddl falls from its level to 0 in 20 us
* ------------------------------------------------------------------------------
* The shifted bias_en keeps its level, since its latch holds until ok falls.
vvin_lost   vin_lost   0  {vdd}
vvddl_lost  vddl_lost  0  pwl(0 0  5u 0  6u {vddl}  60u {vddl}  80u 0)
xdut_lost   vin_lost 0 vddl_lost vin_lost ok_lost  vddlok

xmn_lost1  0  ok_lost  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u

* ------------------------------------------------------------------------------
* Power-up with vddl absent: VIN ramps in 1 us and in 100 us
* ------------------------------------------------------------------------------
vvin_fast  vin_fast  0  pwl(0 0  1u 0  2u {vdd})
xdut_fast  vin_fast 0 0 0 ok_fast  vddlok

xmn_fast1  0  ok_fast  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_fast2  0  ok_fast  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_fast3  0  ok_fast  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_fast4  0  ok_fast  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u

vvin_slow  vin_slow  0  pwl(0 0  1u 0  101u {vdd})
xdut_slow  vin_slow 0 0 0 ok_slow  vddlok

xmn_slow1  0  ok_slow  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_slow2  0  ok_slow  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_slow3  0  ok_slow  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u
xmn_slow4  0  ok_slow  0  0  sg13_hv_nmos  w=4u  l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u  pd=8.6u

.option method=gear reltol=1e-4

.control
set num_threads=1
save vddl ok ok_down ok_fast ok_slow vddl_lost ok_lost i(vvin) i(vvin_down)

* static trip
* Near the trip the sense node moves on nanoamps, so a ramp would read its
* delay as hysteresis. The trip is taken from DC sweeps in both directions.
dc vvddl 0.3 1.4 2m
meas dc trip_v when v(ok)=$&vdd_half rise=1
set trip_rise = "$&trip_v"
dc vvddl 1.4 0.3 -2m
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
meas tran iin_down      avg i(vvin_down) from=60u to=100u
meas tran ok_down_v     find v(ok_down) at=100u
meas tran vddl_lost_v   find v(vddl_lost) when v(ok_lost)=$&vdd_half fall=1
meas tran ok_fast_max   max v(ok_fast) from=0 to=110u
meas tran ok_slow_max   max v(ok_slow) from=0 to=110u

* supply current flows out of the source's plus node, so it reads negative
let idd_ua = -iin*1e6
let idd_down_ua = -iin_down*1e6
let ok_delay_us = (ok_rise - 5u)*1e6
echo "ok_up_v = $&ok_up_v"
echo "ok_delay_us = $&ok_delay_us"
echo "idd_ua = $&idd_ua"
echo "idd_down_ua = $&idd_down_ua"
echo "ok_down_v = $&ok_down_v"
echo "trip_lost_v = $&vddl_lost_v"
echo "ok_ramp_1us_v = $&ok_fast_max"
echo "ok_ramp_100us_v = $&ok_slow_max"
.endc

.end

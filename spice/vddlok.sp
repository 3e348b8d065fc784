* ==============================================================================
* vddlok.sp : vddl-present detector on VIN
* ==============================================================================

.subckt vddlok vin vss vddl ok

* ------------------------------------------------------------------------------
* Sense inverter
* ------------------------------------------------------------------------------
* The trip is a ratio of two long devices. It follows VIN at about 0.5 V/V and
* sits near 0.86 V at VIN 1.8 V, between 0.75 V (VIN 1.62 V) and 0.99 V (VIN
* 1.98 V, sf, -40 C) over the process corners, so a vddl of 1.08 V always passes.

* long narrow pull-up: its leakage flows for as long as vddl is up
xmp_sense  sense  vddl  vin    vin  sg13_hv_pmos  w=0.5u  l=40u    ng=1  as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u

* 1.5 times the pull-up length puts the trip near 0.9 V
xmn_sense  sense  vddl  vss    vss  sg13_hv_nmos  w=0.5u  l=60u    ng=1  as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u

* hysteresis of 15 to 35 mV from half a pull-up that joins while ok is low
xmp_hyst   hyst   ok    vin    vin  sg13_hv_pmos  w=0.5u  l=0.4u   ng=1  as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
xmp_copy   sense  vddl  hyst   vin  sg13_hv_pmos  w=0.5u  l=80u    ng=1  as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u

* The cap holds sense at VIN during a fast VIN ramp, before the pull-up conducts.
xc_sense   vin    sense  cap_cmim  w=8u  l=8u

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
* weak pull-up and strong pull-down keep ok low while VIN ramps with vddl absent
xmp_out    ok     sense  vin    vin  sg13_hv_pmos  w=0.5u  l=2u     ng=1  as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
xmn_out    ok     sense  vss    vss  sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.60p  ad=0.60p  ps=4.6u  pd=4.6u

* holds ok at vss against the coupling of a fast VIN edge
xc_ok      ok     vss    cap_cmim  w=8u  l=8u

.ends vddlok

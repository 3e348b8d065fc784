* ==============================================================================
* vddlok.sp : vddl-present detector referenced to ground
* ==============================================================================

.subckt vddlok vin vss vddl bias_en_h ok

* ------------------------------------------------------------------------------
* Reference branch
* ------------------------------------------------------------------------------
* Both branches take vddl on their gates against vss, so the trip does not
* move with VIN. The reference is a thin-oxide NMOS, whose threshold sits
* some 0.2 V under the thick-oxide sensor's, so it wins at a low vddl and the
* sensor wins above the trip: 0.65 to 0.87 V rising over the process corners,
* -40 to 85 C and VIN 1.62 to 3.63 V, and 14 mV apart at VIN 1.8 and 3.3 V.

* 20 um long for 1.3 to 3.5 uA while running. At 600 um the thin-oxide gate
* leaked into its channel as much as the channel conducted at 85 C.
xmn_reference  low    vddl     vss    vss   sg13_lv_nmos  w=0.15u  l=20u    ng=1  as=0.05p  ad=0.05p  ps=1.0u   pd=1.0u

* Holds the thin-oxide drain under vddl - Vt, whatever VIN is. Wide, so that
* near the trip it needs little more than a threshold and leaves the
* thin-oxide device setting the current.
xmn_cascode    mid    vddl     low    vss   sg13_hv_nmos  w=8u     l=0.5u   ng=2  as=1.20p  ad=1.20p  ps=9.2u   pd=9.2u

* The reference runs while the shifted bias_en is high or ok is low, so it
* draws nothing in power-down once vddl has been read as present. Both gates
* swing to VIN: the shifted bias_en holds its level while vddl collapses,
* and sense rises as soon as vddl is read as absent.
xmn_run        ref_in bias_en_h mid   vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xmn_search     ref_in sense    mid    vss   sg13_hv_nmos  w=1u     l=0.45u  ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* ------------------------------------------------------------------------------
* Mirror to the sense node
* ------------------------------------------------------------------------------
* long devices for a 1:1 copy within a few percent
xmp_diode      ref_in ref_in   vin    vin   sg13_hv_pmos  w=1u     l=4u     ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xmp_copy       sense  ref_in   vin    vin   sg13_hv_pmos  w=1u     l=4u     ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* a third more pull-up while ok is low, 12 to 32 mV of hysteresis
xmp_hysteresis hyst   ref_in   vin    vin   sg13_hv_pmos  w=0.5u   l=12u    ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
xmp_hyst_on    sense  ok       hyst   vin   sg13_hv_pmos  w=0.5u   l=0.4u   ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* ------------------------------------------------------------------------------
* Sensor
* ------------------------------------------------------------------------------
* 3 um long, which puts the trip near 0.75 V at tt
xmn_sensor     sense  vddl     vss    vss   sg13_hv_nmos  w=0.5u   l=3u     ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* The cap holds sense at VIN during a fast VIN ramp with vddl absent, when
* every branch above is off.
xc_sense       vin    sense    cap_cmim  w=8u  l=8u

* Off, its leakage outweighs the sensor's, so that with vddl held at 0 the
* sense node settles at VIN instead of floating.
xmp_leak       sense  vin      vin    vin   sg13_hv_pmos  w=4u     l=0.4u   ng=1  as=1.20p  ad=1.20p  ps=8.6u   pd=8.6u

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
* weak pull-up and strong pull-down keep ok low while VIN ramps with vddl absent
xmp_out        ok     sense    vin    vin   sg13_hv_pmos  w=0.5u   l=2u     ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
xmn_out        ok     sense    vss    vss   sg13_hv_nmos  w=2u     l=0.45u  ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u

* holds ok at vss against the coupling of a fast VIN edge
xc_ok          ok     vss      cap_cmim  w=8u  l=8u

.ends vddlok

* ==============================================================================
* fastpath.sp : class-AB load-transient path sensing VOUT through cap_cmim
* ==============================================================================

.subckt fastpath vin vss vout drive pbias ibias pass_en ss

* ------------------------------------------------------------------------------
* Hold at rest
* ------------------------------------------------------------------------------
* enable = pass_en and (ss above about 0.9 V). The soft-start ramp passes vref
* well before ss reaches that level, so the ramp never reads as a release, and
* a falling pass_en stops both sides at once instead of reading as a droop.

* The ss threshold is an NMOS against half a pbias unit, so it sits at Vth
* plus a fixed overdrive whatever VIN is. A ratioed inverter tripped near
* VIN - |Vtp|, which at VIN 3.3 V came some 2 us after pass_en, after pg.
Xss_p     ss_n     pbias    vin    vin  sg13_hv_pmos w=1u    l=4u    ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
Xss_n     ss_n     ss       vss    vss  sg13_hv_nmos w=1u    l=4u    ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* pass_en inverter
Xpe_p     pe_n     pass_en  vin    vin  sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
Xpe_n     pe_n     pass_en  vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* enable NOR and its complement
Xnor_p1   nor_mid  pe_n     vin    vin  sg13_hv_pmos w=2u    l=0.4u  ng=1 as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
Xnor_p2   enable   ss_n     nor_mid vin sg13_hv_pmos w=2u    l=0.4u  ng=1 as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
Xnor_n1   enable   pe_n     vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
Xnor_n2   enable   ss_n     vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
Xen_p     enable_n enable   vin    vin  sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
Xen_n     enable_n enable   vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* ------------------------------------------------------------------------------
* Rise side
* ------------------------------------------------------------------------------
* A rising VOUT pushes current through the 4 pF sense cap into an NMOS diode
* that rests at 1 uA. Its 25x copy is the VOUT clamp, whose 25 uA at rest
* replaces most of the bleed. A 2x copy, less a 2.4 uA reference, feeds the
* pull-up diode only once the sense current exceeds 1.2 uA, so the pull-up on
* drive is cut off in small signal and the Tian probes do not see it.

* one pbias unit, 1 uA
Xr_src    rise     pbias    vin    vin  sg13_hv_pmos w=2u    l=4u    ng=1 as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
Xr_diode  rise     rise     vss    vss  sg13_hv_nmos w=2u    l=1u    ng=1 as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
* 4 pF, N*C of the clamp is 100 pF
Xr_cap    vout     rise     cap_cmim w=51.6u l=51.6u
* 25 uA at rest
Xr_clamp  vout     rise     vss    vss  sg13_hv_nmos w=50u   l=1u    ng=5 as=15.00p ad=15.00p ps=100.6u pd=100.6u

* 2 uA copy against a 2.4 uA reference
Xr_copy   rise_ab  rise     vss    vss  sg13_hv_nmos w=4u    l=1u    ng=1 as=1.20p  ad=1.20p  ps=8.6u   pd=8.6u
Xr_ref    rise_ab  pbias    vin    vin  sg13_hv_pmos w=4.8u  l=4u    ng=1 as=1.44p  ad=1.44p  ps=10.2u  pd=10.2u
Xr_hold   rise_ab  enable   vin    vin  sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
Xr_pdiode rise_ab  rise_ab  vin    vin  sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* 40x pull-up cuts the second stage by lifting drive within a few ns
Xr_pull   drive    rise_ab  vin    vin  sg13_hv_pmos w=40u   l=0.4u  ng=4 as=12.00p ad=12.00p ps=80.6u  pd=80.6u

* second clamp, 50x of the excess, off at rest
Xr_turn   rise_on  rise_ab  vin    vin  sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
Xr_ndiode rise_on  rise_on  vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
Xr_sink   vout     rise_on  vss    vss  sg13_hv_nmos w=50u   l=0.45u ng=5 as=15.00p ad=15.00p ps=100.6u pd=100.6u

* ------------------------------------------------------------------------------
* Droop side
* ------------------------------------------------------------------------------
* A falling VOUT pulls current through the 2 pF sense cap out of a PMOS diode
* that rests at 2 uA. Its copy, less a 2.4 uA reference, feeds an NMOS diode
* whose 10x copy sinks from drive, so the pass device takes 13.3 times that.
* At rest the sink carries only leakage, far under the 3 uA that drive carries
* with no load.

* two ibias units, 2 uA
Xf_src    fall     ibias    vss    vss  sg13_hv_nmos w=4u    l=4u    ng=1 as=1.20p  ad=1.20p  ps=8.6u   pd=8.6u
Xf_diode  fall     fall     vin    vin  sg13_hv_pmos w=2u    l=1u    ng=1 as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
* 2 pF
Xf_cap    vout     fall     cap_cmim w=36.5u l=36.5u

* 2 uA copy against a 2.4 uA reference
Xf_copy   fall_ab  fall     vin    vin  sg13_hv_pmos w=2u    l=1u    ng=1 as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
Xf_ref    fall_ab  ibias    vss    vss  sg13_hv_nmos w=4.8u  l=4u    ng=1 as=1.44p  ad=1.44p  ps=10.2u  pd=10.2u
Xf_hold   fall_ab  enable_n vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
Xf_ndiode fall_ab  fall_ab  vss    vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* 10x sink on drive
Xf_sink   drive    fall_ab  vss    vss  sg13_hv_nmos w=10u   l=0.45u ng=1 as=3.00p  ad=3.00p  ps=20.6u  pd=20.6u

.ends fastpath

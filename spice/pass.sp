* ==============================================================================
* pass.sp : pass device, sense copy and power-down pull-up
* ==============================================================================
* gate carries the pass and sense gates, drive the amplifier's diode and the
* pull-up. The two are one net in the macro and are kept apart only so that a
* probe between them breaks every loop.

.subckt pass vin vss vout gate drive isense pass_en ok

* ------------------------------------------------------------------------------
* Pass device and sense copy
* ------------------------------------------------------------------------------
* 60 fingers of 15 um at the shortest hv L. At 600 um the device reached
* triode at slow_cold and 10 mA, and PSRR fell to 17 dB. Its gm at 10 mA
* sets the inner loop, so it is kept no wider.
Xpass    vout   gate    vin  vin  sg13_hv_pmos w=900u  l=0.45u ng=60 as=139p  ad=139p  ps=936u  pd=936u
* 1:200 copy feeds the amplifier's adaptive bias
Xsense   isense gate    vin  vin  sg13_hv_pmos w=4.5u  l=0.45u ng=1  as=1.35p ad=1.35p ps=9.6u  pd=9.6u

* ------------------------------------------------------------------------------
* Power-down pull-up
* ------------------------------------------------------------------------------
* holds the gate within 10 mV of vin against the amplifier's diode leakage
Xpullup  drive  pass_en vin  vin  sg13_hv_pmos w=10u   l=0.40u ng=1  as=3.00p ad=3.00p ps=20.6u pd=20.6u

* ------------------------------------------------------------------------------
* Output hold while vddl is absent
* ------------------------------------------------------------------------------
* With vddl absent, a VIN ramp couples into VOUT through the transient path's
* 2 pF droop sense, whose diode follows VIN, and only the divider and the bleed
* load VOUT then. A short NMOS to vss while ok is low keeps VOUT under 10 mV.
* With vddl present it is off, so it never loads a powered-down output that
* another supply holds.

* minimum inverter on VIN
Xok_p    ok_n   ok      vin  vin  sg13_hv_pmos w=1u    l=0.40u ng=1  as=0.30p ad=0.30p ps=2.6u  pd=2.6u
Xok_n    ok_n   ok      vss  vss  sg13_hv_nmos w=1u    l=0.45u ng=1  as=0.30p ad=0.30p ps=2.6u  pd=2.6u
Xhold    vout   ok_n    vss  vss  sg13_hv_nmos w=2u    l=0.45u ng=1  as=0.60p ad=0.60p ps=4.6u  pd=4.6u

.ends pass

* ==============================================================================
* pass.sp : pass device, sense copy and power-down pull-up
* ==============================================================================
* gate carries the pass and sense gates, drive the amplifier's diode and the
* pull-up. The two are one net in the macro and are kept apart only so that a
* probe between them breaks every loop.

.subckt pass vin vss vout gate drive isense pass_en

* ------------------------------------------------------------------------------
* Pass device and sense copy
* ------------------------------------------------------------------------------
* 10 mA at 0.42 V drop with the gate above 0.2 V at slow_cold, shortest hv L
* 40 fingers of 15 um, kept small because its gm sets the inner loop
Xpass    vout   gate    vin  vin  sg13_hv_pmos w=600u  l=0.45u ng=40 as=93.0p ad=93.0p ps=624u  pd=624u
* 1:200 copy feeds the amplifier's adaptive bias
Xsense   isense gate    vin  vin  sg13_hv_pmos w=3u    l=0.45u ng=1  as=0.90p ad=0.90p ps=6.6u  pd=6.6u

* ------------------------------------------------------------------------------
* Power-down pull-up
* ------------------------------------------------------------------------------
* holds the gate within 10 mV of vin against the amplifier's diode leakage
Xpullup  drive  pass_en vin  vin  sg13_hv_pmos w=10u   l=0.40u ng=1  as=3.00p ad=3.00p ps=20.6u pd=20.6u

.ends pass

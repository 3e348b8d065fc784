* ==============================================================================
* limit.sp : output current limit pulling the soft-start node down
* ==============================================================================
* Past the limit the excess of a sense copy over a reference discharges ss,
* so the amplifier follows a lower reference and VOUT folds back at a fixed
* current. On release the soft-start ramp brings VOUT back from there, with no
* overshoot. The limit acts through the amplifier, so it does not cut the
* first few hundred ns of a short. VOUT's fall reaches the amplifier through
* the divider's feed-forward cap and Cco within a nanosecond, and the gate
* stays at its stop until ss has fallen under vref.

.subckt limit vin vss isense ss pbias

* ------------------------------------------------------------------------------
* Sense against the reference
* ------------------------------------------------------------------------------
* At tt the copy carries 7.7 uA at 10 mA and the reference 11.7 uA when it
* saturates, so lim leaves vin near 15 mA with VOUT at 1.2 V. In a short the
* pass device sees 1.8 V across it and the sense device under 1 V, so the
* copy reads low and the short settles at 23 mA in the pass device. Below the
* knee the reference sits in triode and lim stays within 120 mV of vin.

* a tenth of the sense diode
Xcopy   lim    isense  vss    vss   sg13_hv_nmos w=1u   l=1u   ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
* l=1u keeps its gate area off the pbias line, which must settle before
* pass_en at wake-up
Xref    lim    pbias   vin    vin   sg13_hv_pmos w=5u   l=1u   ng=1 as=1.50p  ad=1.50p  ps=10.6u  pd=10.6u
* carries the excess of the copy over the reference
Xdiode  lim    lim     vin    vin   sg13_hv_pmos w=2u   l=0.4u ng=1 as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u

* ------------------------------------------------------------------------------
* Soft-start pull-down
* ------------------------------------------------------------------------------
* ss moves only once the sink passes the soft-start source's 2 uA, so the
* 0.1 to 10 mA step takes ss down by only 24 mV from vin at fast_hot and the
* amplifier never sees it. The sink is twice the excess. With an earlier,
* larger reference, sinks of five and ten times took the wake at 10 mA from
* 1.775 to 1.825 and 1.925 us at tt, as its first current peak passed the
* knee, and a fifth let the short settle at 41 mA.

* excess, 1:1
Xmirror ndiode lim     vin    vin   sg13_hv_pmos w=2u   l=0.4u ng=1 as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
Xndiode ndiode ndiode  vss    vss   sg13_hv_nmos w=1u   l=1u   ng=1 as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
* 2:1 on ss
Xsink   ss     ndiode  vss    vss   sg13_hv_nmos w=2u   l=1u   ng=1 as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u

* The sink sits near the soft-start cap, so ndiode runs about 200 um from
* the sense copy, estimated at 0.1 fF/um. Without it the brown-out at VIN
* 3.3 V and tt stopped on a timestep too small as VIN passed 0.76 V, where
* VIN's fall pulls ndiode 70 mV under vss through the mirror.
cwire_ndiode ndiode vss 20f

.ends limit

* ==============================================================================
* softstart.sp : linear soft-start ramp from pass_en
* ==============================================================================
* 2 uA into 1.67 pF gives 1.2 V/us. With the amplifier's soft-start input and
* the transient path's inverter on ss it ramps at about 0.88 V/us at tt, 1.76
* V/us at VOUT. The ramp runs on to vin, where the source saturates and stops
* drawing.

.subckt softstart vin vss ss pbias pass_en

* ------------------------------------------------------------------------------
* Reset while pass_en is low
* ------------------------------------------------------------------------------
Xinv_n   pass_en_b pass_en   vss vss sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.30p ad=0.30p ps=2.6u pd=2.6u
Xinv_p   pass_en_b pass_en   vin vin sg13_hv_pmos w=2u  l=0.40u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u
Xreset   ss        pass_en_b vss vss sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------
* two w=2u l=4u units of the pbias line
Xsource  ss        pbias     vin vin sg13_hv_pmos w=4u  l=4u    ng=1 as=1.20p ad=1.20p ps=8.6u pd=8.6u
Xcap     ss        vss       cap_cmim w=33.3u l=33.3u

* The rise of pass_en lifts ss by about 0.25 V through 0.33 pF. The amplifier
* then starts with its tail steered to the output side, so the first-stage
* output and the gate are already moving when the ramp begins.
Xkick    pass_en   ss        cap_cmim w=14.8u l=14.8u

.ends softstart

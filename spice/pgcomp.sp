* ==============================================================================
* pgcomp.sp : power-good comparator with hysteresis and deglitch
* ==============================================================================

.subckt pgcomp vin vss vddl vref tap pbias pg_en bad

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* minimum inverter, it drives two switch gates
xmp_enable_inv  pg_en_n      pg_en        vin      vin   sg13_hv_pmos  w=1u    l=0.4u   ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xmn_enable_inv  pg_en_n      pg_en        vss      vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* ------------------------------------------------------------------------------
* Five-transistor OTA
* ------------------------------------------------------------------------------
* The OTA runs whenever pbias does, from bias_en on, and pg_en acts only from
* the gain stage on. An enable switch in the OTA's ground return let the tail
* float to VIN while disabled, and closing it pulled the pg tap, and fb with
* it, down by 0.16 V.

* two pbias units, 2 uA
xmp_tail        tail         pbias        vin      vin   sg13_hv_pmos  w=4u    l=4u     ng=1  as=1.20p  ad=1.20p  ps=8.6u   pd=8.6u

* wide pair in its own n-well, in weak inversion to leave the tail headroom
xmp_input_tap   ota_out      tap          tail     tail  sg13_hv_pmos  w=8u    l=2u     ng=1  as=2.40p  ad=2.40p  ps=16.6u  pd=16.6u
xmp_input_ref   mirror       vref         tail     tail  sg13_hv_pmos  w=8u    l=2u     ng=1  as=2.40p  ad=2.40p  ps=16.6u  pd=16.6u

* long mirror for matching
xmn_mirror      mirror       mirror       vss      vss   sg13_hv_nmos  w=2u    l=4u     ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u

* 7.5% wider, so at balance it sinks most of the headroom current below
xmn_mirror_out  ota_out      mirror       vss      vss   sg13_hv_nmos  w=2.15u l=4u     ng=1  as=0.645p ad=0.645p ps=4.9u   pd=4.9u

* ------------------------------------------------------------------------------
* Headroom and hysteresis
* ------------------------------------------------------------------------------
* A tenth of a pbias unit always flows into ota_out. When VIN sags the tail
* runs out of headroom first, so this source wins and the output reads bad
* instead of holding good while VOUT follows VIN down.
xmp_headroom    ota_out      pbias        vin      vin   sg13_hv_pmos  w=2u    l=40u    ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u

* While bad, about 0.1 uA more flows into ota_out, so the tap must rise about
* 11 mV further (20 mV at VOUT) before good returns.
xmp_hyst_source hyst_top     pbias        vin      vin   sg13_hv_pmos  w=0.5u  l=10u    ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
xmp_hyst_switch ota_out      good_raw     hyst_top vin   sg13_hv_pmos  w=0.5u  l=0.4u   ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* mirror W/L at the mirror current, so ota_out balances at the mirror voltage
xmn_gain        good_raw     ota_out      vss      vss   sg13_hv_nmos  w=1u    l=2u     ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* one pbias unit behind a switch that opens with pg_en low
xmp_load_switch load         pg_en_n      vin      vin   sg13_hv_pmos  w=1u    l=0.4u   ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xmp_load        good_raw     pbias        load     vin   sg13_hv_pmos  w=2u    l=4u     ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u

* holds good_raw low, which reads as bad, while pg_en is low
xmn_force       good_raw     pg_en_n      vss      vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* ------------------------------------------------------------------------------
* Deglitch
* ------------------------------------------------------------------------------
* Equal currents from the bias line charge and discharge one capacitor, and
* the sharpening inverter trips near half of VIN, so that a move toward good is
* delayed as long as a dip toward bad. A good pulse shorter than the delay
* never reaches bad, and a longer one comes out no longer than it went in.
* The delay is C * VIN / 2 / I. A high VIN comes with the bcs capacitor at
* fast_hot and a low VIN with the wcs one at slow_cold, so VOUT's fall reaches
* bad in 232 to 236 ns over the three corners, where an RC took 220 to 350 ns.

* half a pbias unit into a diode, 0.5 uA, for the discharge mirror
xmp_sink_bias   sink_bias    pbias        vin      vin   sg13_hv_pmos  w=1u    l=4u     ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xmn_sink_bias   sink_bias    sink_bias    vss      vss   sg13_hv_nmos  w=1u    l=4u     ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* one pbias unit charges and a 2:1 copy of the diode discharges, 1 uA each
xmp_source      source       pbias        vin      vin   sg13_hv_pmos  w=2u    l=4u     ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
xmp_charge      bad_filtered good_raw     source   vin   sg13_hv_pmos  w=1u    l=0.4u   ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xmn_discharge   bad_filtered good_raw     sink     vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xmn_sink        sink         sink_bias    vss      vss   sg13_hv_nmos  w=2u    l=4u     ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u

* 0.23 pF, 1 uA and 0.9 V give the 210 ns
xc_deglitch     bad_filtered vss                         cap_cmim      w=12.4u l=12.4u

* While pg_en is low, the filter node is held at VIN without the delay.
* Otherwise it would start at 0, which means good, while VIN ramps up.
xmp_force_bad   bad_filtered pg_en        vin      vin   sg13_hv_pmos  w=1u    l=0.4u   ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* Long devices limit the current through the slow edge. The pull-up is three
* times wider, which puts the threshold near half of VIN.
xmp_sharpen     good         bad_filtered vin      vin   sg13_hv_pmos  w=1.5u  l=1u     ng=1  as=0.45p  ad=0.45p  ps=3.6u   pd=3.6u
xmn_sharpen     good         bad_filtered vss      vss   sg13_hv_nmos  w=0.5u  l=1u     ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* ------------------------------------------------------------------------------
* Down-shift to vddl
* ------------------------------------------------------------------------------
* Strong pull-up and long pull-down put the threshold near 0.7 V at vddl 1.2 V,
* so good reads as bad with VIN absent or far down. pg_en gates the inverter
* as a NAND, so that bad holds while VIN ramps and the enables are still off.
xmp_level       bad          good         vddl     vddl  sg13_hv_pmos  w=2u    l=0.4u   ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
xmp_level_en    bad          pg_en        vddl     vddl  sg13_hv_pmos  w=2u    l=0.4u   ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
xmn_level       bad          good         level_n  vss   sg13_hv_nmos  w=0.5u  l=4u     ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
xmn_level_en    level_n      pg_en        vss      vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

.ends pgcomp

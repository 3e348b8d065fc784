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
* two pbias units, 2 uA
xmp_tail        tail         pbias        vin      vin   sg13_hv_pmos  w=4u    l=4u     ng=1  as=1.20p  ad=1.20p  ps=8.6u   pd=8.6u

* wide pair in its own n-well, in weak inversion to leave the tail headroom
xmp_input_tap   ota_out      tap          tail     tail  sg13_hv_pmos  w=8u    l=2u     ng=1  as=2.40p  ad=2.40p  ps=16.6u  pd=16.6u
xmp_input_ref   mirror       vref         tail     tail  sg13_hv_pmos  w=8u    l=2u     ng=1  as=2.40p  ad=2.40p  ps=16.6u  pd=16.6u

* long mirror for matching
xmn_mirror      mirror       mirror       foot     vss   sg13_hv_nmos  w=2u    l=4u     ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u

* 7.5% wider, so at balance it sinks most of the headroom current below
xmn_mirror_out  ota_out      mirror       foot     vss   sg13_hv_nmos  w=2.15u l=4u     ng=1  as=0.645p ad=0.645p ps=4.9u   pd=4.9u

* While pg_en is low, ota_out is held at VIN, the bad side, so that the
* comparator starts from bad and no good pulse can pass when it is enabled.
xmp_ota_preset  ota_out      pg_en        vin      vin   sg13_hv_pmos  w=0.5u  l=0.4u   ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* pg_en low opens the only path of the OTA current
xmn_enable      foot         pg_en        vss      vss   sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u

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
* Only the rise of bad_filtered goes through the resistor. About 360 kohm and
* 1 pF hold bad back by 220 to 350 ns over the corners. A dip passes only if it
* outlasts that delay less the 50 ns that the OTA takes to recover.
xmp_charge      charge       good_raw     vin      vin   sg13_hv_pmos  w=1u    l=0.4u   ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xr_deglitch     charge       bad_filtered vss            rppd          w=0.5u  l=58u    b=11
xc_deglitch     bad_filtered vss                         cap_cmim      w=26u   l=26u

* While pg_en is low, the filter node is held at VIN without the RC delay.
* Otherwise it would start at 0, which means good, while VIN ramps up.
xmp_force_bad   bad_filtered pg_en        vin      vin   sg13_hv_pmos  w=1u    l=0.4u   ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* direct discharge, so bad falls quickly
xmn_discharge   bad_filtered good_raw     vss      vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* long devices limit the current through the slow edge
xmp_sharpen     good         bad_filtered vin      vin   sg13_hv_pmos  w=0.5u  l=1u     ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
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

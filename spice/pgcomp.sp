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
* Equal currents charge and discharge one capacitor between vss and vddl, and
* an inverter on vddl reads it near half of vddl, so a move toward good is
* delayed as long as a dip toward bad. A good pulse shorter than the delay
* never reaches bad, and a longer one comes out no longer than it went in.
* The swing and the threshold follow vddl, not VIN, so the delay is
* C * vddl / 2 / I over the whole input range. The charging mirror draws
* about 0.27 uA from vddl while the bias runs.

* half a pbias unit, 0.5 uA, for every mirror below
xmp_sink_bias   sink_bias    pbias        vin      vin   sg13_hv_pmos  w=1u    l=4u     ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* Split-length NMOS mirrors, each lower half in triode near 70 mV. The 1:2
* copy still comes out 2 to 7% strong, with its drain near 0.33 V, so the
* node rises 1 to 6% faster than it falls. The threshold below is skewed to
* match.
xmn_diode_hi    sink_bias    sink_bias    bias_mid vss   sg13_hv_nmos  w=2u    l=2u     ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
xmn_diode_lo    bias_mid     sink_bias    vss      vss   sg13_hv_nmos  w=2u    l=4u     ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u

* a 2:1 copy discharges, 1 uA
xmn_discharge   bad_filtered good_raw     sink     vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xmn_sink_hi     sink         sink_bias    sink_mid vss   sg13_hv_nmos  w=4u    l=2u     ng=1  as=1.20p  ad=1.20p  ps=8.6u   pd=8.6u
xmn_sink_lo     sink_mid     sink_bias    vss      vss   sg13_hv_nmos  w=4u    l=4u     ng=1  as=1.20p  ad=1.20p  ps=8.6u   pd=8.6u

* a 1:2 copy, 0.25 uA, biases the charging mirror on vddl
xmn_copy_hi     source_bias  sink_bias    copy_mid vss   sg13_hv_nmos  w=1u    l=2u     ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xmn_copy_lo     copy_mid     sink_bias    vss      vss   sg13_hv_nmos  w=1u    l=4u     ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* The charging switch needs about |Vtp| on its source, which leaves the
* source device 0.19 V at slow_cold. Its reference drains through a replica
* of the switch at the same current density, so the 4:1 holds within 0.6%.
* W/L 8 keeps the reference in weak inversion, so its gate, and the copy's
* drain, stay 0.33 V above vss at slow_cold.
xmp_source_bias replica      source_bias  vddl     vddl  sg13_hv_pmos  w=8u    l=1u     ng=1  as=2.40p  ad=2.40p  ps=16.6u  pd=16.6u
xmp_replica     source_bias  vss          replica  vddl  sg13_hv_pmos  w=0.5u  l=0.4u   ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* 4:1 from vddl charges, 1 uA, and stops at vddl without a clamp current
xmp_source      source       source_bias  vddl     vddl  sg13_hv_pmos  w=32u   l=1u     ng=4  as=4.80p  ad=4.80p  ps=35.2u  pd=35.2u
xmp_charge      bad_filtered good_raw     source   vddl  sg13_hv_pmos  w=2u    l=0.4u   ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u

* 0.40 pF, 1 uA and half of vddl give 240 ns
xc_deglitch     bad_filtered vss                         cap_cmim      w=16.4u l=16.4u

* While pg_en is low, the filter node is held at vddl without the delay.
* Otherwise it would start at 0, which means good, while VIN ramps up.
xmp_force_bad   bad_filtered pg_en        vddl     vddl  sg13_hv_pmos  w=1u    l=0.4u   ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

* Low-voltage devices, since the filter node stays within vddl. At half of
* 1.08 V and -40 C both hv devices would sit below threshold. The 1.3:0.2
* ratio puts the threshold at 0.50 to 0.52 of vddl, for the faster rise.
xmp_threshold   good         bad_filtered vddl     vddl  sg13_lv_pmos  w=1.3u  l=0.4u   ng=1  as=0.39p  ad=0.39p  ps=3.2u   pd=3.2u
xmn_threshold   good         bad_filtered vss      vss   sg13_lv_nmos  w=0.2u  l=0.4u   ng=1  as=0.06p  ad=0.06p  ps=1.0u   pd=1.0u

* ------------------------------------------------------------------------------
* Output on vddl
* ------------------------------------------------------------------------------
* pg_en gates the output as a NAND, so that bad holds while VIN ramps and the
* enables are still off. Its gates take pg_en at the VIN level. good swings
* the full vddl, so minimum pull-downs under 2 um pull-ups are enough.
xmp_level       bad          good         vddl     vddl  sg13_hv_pmos  w=2u    l=0.4u   ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
xmp_level_en    bad          pg_en        vddl     vddl  sg13_hv_pmos  w=2u    l=0.4u   ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
xmn_level       bad          good         level_n  vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xmn_level_en    level_n      pg_en        vss      vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

.ends pgcomp

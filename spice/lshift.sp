* ==============================================================================
* lshift.sp : 1.2 V to VIN cross-coupled level shifter
* ==============================================================================

.subckt lshift vin vss vddl in ok out

* ------------------------------------------------------------------------------
* Complementary input on vddl
* ------------------------------------------------------------------------------
* small inverter, it drives one latch gate
xmp_inv   in_n  in    vddl  vddl  sg13_hv_pmos  w=1u    l=0.4u   ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u
xmn_inv   in_n  in    vss   vss   sg13_hv_nmos  w=0.5u  l=0.45u  ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* Wide input pull-downs, since they see only vddl 1.08 V against a latch
* pull-up that sees VIN 3.63 V. With VIN/2 on both drains they carry 2.9 to
* 4.5 times the pull-up's current over the five process corners at -40 and
* 85 C.
xmn_set   q_n   in    foot  vss   sg13_hv_nmos  w=3u    l=0.45u  ng=1  as=0.90p  ad=0.90p  ps=6.6u   pd=6.6u
xmn_reset q     in_n  foot  vss   sg13_hv_nmos  w=3u    l=0.45u  ng=1  as=0.90p  ad=0.90p  ps=6.6u   pd=6.6u

* footer gated by ok, wide so that its drop stays small at full VIN drive
xmn_foot  foot  ok    vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=1  as=1.20p  ad=1.20p  ps=8.6u   pd=8.6u

* Narrow long cross-coupled pair, 2 um long so that the input pair keeps its
* margin at VIN 3.63 V. At 1.0 um it carried only 1.0 to 1.6 times the
* pull-up's current there.
xmp_set   q_n   q     vin   vin   sg13_hv_pmos  w=0.5u  l=2u     ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
xmp_reset q     q_n   vin   vin   sg13_hv_pmos  w=0.5u  l=2u     ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* ok low pulls q_n to VIN, so out is low whatever the latch held
xmp_force q_n   ok    vin   vin   sg13_hv_pmos  w=0.5u  l=0.4u   ng=1  as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* ------------------------------------------------------------------------------
* Output inverter on VIN
* ------------------------------------------------------------------------------
* 2:1 for even edges into an enable line of a few gates
xmp_out   out   q_n   vin   vin   sg13_hv_pmos  w=2u    l=0.4u   ng=1  as=0.60p  ad=0.60p  ps=4.6u   pd=4.6u
xmn_out   out   q_n   vss   vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1  as=0.30p  ad=0.30p  ps=2.6u   pd=2.6u

.ends lshift

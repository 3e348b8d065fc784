* ==============================================================================
* bias.sp : bias current mirror with VIN-level enable
* ==============================================================================
* The ibias pin doubles as the NMOS gate line (an NMOS of w=4u l=4u carries
* 2 uA) and pbias is the PMOS gate line (a PMOS of w=2u l=4u carries 1 uA).
* With bias_en low, ibias is held at vss and pbias at vin, so that no mirror
* draws from vin while the 2 uA input is still applied.

.subckt bias vin vss ibias pbias bias_en

* enable inverter
* minimum hv devices, it drives two switch gates only
Xinv_n   bias_en_b bias_en vss vss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.30p ad=0.30p ps=2.6u  pd=2.6u
Xinv_p   bias_en_b bias_en vin vin sg13_hv_pmos w=2u   l=0.40u ng=1 as=0.60p ad=0.60p ps=4.6u  pd=4.6u

* input diode
* l=4u keeps Vgs near 0.8 V at 2 uA and the mirror error under 1 %
Xref     ibias ibias vss vss  sg13_hv_nmos w=4u   l=4u    ng=1 as=1.20p ad=1.20p ps=8.6u  pd=8.6u
Xoff_n   ibias bias_en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.60p ad=0.60p ps=4.6u pd=4.6u

* PMOS line
* 2 uA into a w=4u l=4u diode sets 1 uA per w=2u l=4u PMOS unit
Xmn_p    pbias ibias vss vss  sg13_hv_nmos w=4u   l=4u    ng=1 as=1.20p ad=1.20p ps=8.6u  pd=8.6u
Xdiode_p pbias pbias vin vin  sg13_hv_pmos w=4u   l=4u    ng=1 as=1.20p ad=1.20p ps=8.6u  pd=8.6u
Xoff_p   pbias bias_en vin vin sg13_hv_pmos w=1u  l=0.40u ng=1 as=0.30p ad=0.30p ps=2.6u  pd=2.6u

.ends bias

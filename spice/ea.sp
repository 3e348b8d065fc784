* ==============================================================================
* ea.sp : split-length error amplifier with indirect compensation
* ==============================================================================

.subckt ea vin vss vref ss fb gate drive vout ibias amp_en isense

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
Xinv_n    amp_en_b amp_en   vss   vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u    pd=2.6u
Xinv_p    amp_en_b amp_en   vin   vin  sg13_hv_pmos w=2u    l=0.40u ng=1 as=0.60p  ad=0.60p  ps=4.6u    pd=4.6u

* holds pb at vin and o1 at vss while the amplifier is off
Xpb_off   pb       amp_en   vin   vin  sg13_hv_pmos w=1u    l=0.40u ng=1 as=0.30p  ad=0.30p  ps=2.6u    pd=2.6u
Xo1_off   o1       amp_en_b vss   vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u    pd=2.6u

* Holds d1 and both split nodes at vss while the amplifier is off. Without
* them a collapse of VOUT under load drags xa and d1 under vss through Cco,
* the gate's rise lifts xb through Ccg, and the next wake starts with the
* load mirror cut off, which pulls the gate down before pass_en.
Xd1_off   d1       amp_en_b vss   vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u    pd=2.6u
Xxa_off   xa       amp_en_b vss   vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u    pd=2.6u
Xxb_off   xb       amp_en_b vss   vss  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.30p  ad=0.30p  ps=2.6u    pd=2.6u

* ------------------------------------------------------------------------------
* Local bias line with load-adaptive share
* ------------------------------------------------------------------------------
* The loop stays stable only if the amplifier's gm follows the pass device's
* gm over most of its 30:1 range, so the sense share is large. The line carries
* 6 uA at no load and about 37 uA at 10 mA.

* Three times the 2 uA input diode. The fixed 6 uA sets a 25 uA tail at no
* load, which slews o1 through a 0.1 to 10 mA step, the largest single cut of
* the undershoot.
Xref      nsum     ibias    vss   vss  sg13_hv_nmos w=12u   l=4u    ng=1 as=3.60p  ad=3.60p  ps=24.6u   pd=24.6u
* sense diode takes 1/200 of the pass current, 50 uA at 10 mA
Xsense_d  isense   isense   vss   vss  sg13_hv_nmos w=10u   l=1u    ng=1 as=3.00p  ad=3.00p  ps=20.6u   pd=20.6u
* 0.62 share, 31 uA at 10 mA
Xsense_m  nsum     isense   vss   vss  sg13_hv_nmos w=6.2u  l=1u    ng=1 as=1.86p  ad=1.86p  ps=13.0u   pd=13.0u

* Soft-start boost of 10 uA into the line while ss is below about 0.85 V. It
* settles the line within 200 ns of amp_en and raises the tail with it, so
* that the first stage follows the ramp. The threshold is an NMOS against a
* 1:64 copy of pb, so it does not move with VIN as an inverter's would, and it
* falls as the boost leaves the line, which makes the release snap.

* boost on from amp_en
Xss_hold  ss_b     amp_en   vin   vin  sg13_hv_pmos w=1u    l=0.40u ng=1 as=0.30p  ad=0.30p  ps=2.6u    pd=2.6u
* threshold stage
Xss_inv_p ss_b     pb       vin   vin  sg13_hv_pmos w=1u    l=4u    ng=1 as=0.30p  ad=0.30p  ps=2.6u    pd=2.6u
Xss_inv_n ss_b     ss       vss   vss  sg13_hv_nmos w=1u    l=8u    ng=1 as=0.30p  ad=0.30p  ps=2.6u    pd=2.6u
Xboost_sw nsum     ss_b     boost vss  sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.20p  ad=1.20p  ps=8.6u    pd=8.6u
* five times the 2 uA input diode
Xboost    boost    ibias    vss   vss  sg13_hv_nmos w=20u   l=4u    ng=2 as=6.00p  ad=6.00p  ps=40.6u   pd=40.6u

* wide switch, its drop stays under 10 mV
Xen       pb       amp_en   nsum  vss  sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.20p  ad=1.20p  ps=8.6u    pd=8.6u
* VSG is 0.78 V at no load and 1.04 V at 10 mA (tt)
Xpb       pb       pb       vin   vin  sg13_hv_pmos w=16u   l=1u    ng=1 as=4.80p  ad=4.80p  ps=32.6u   pd=32.6u

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* 4:1 copy of pb at L 1u for headroom, 25 uA at no load. At 10 mA it keeps
* VSD 0.14 V and 114 uA at tt and 152 uA at fast_hot. At slow_cold (VIN
* 1.62 V, -40 C) the pair's VSG leaves it 37 mV and 41 uA, where the loop
* and step rows still hold.
Xtail     tail     pb       vin   vin  sg13_hv_pmos w=64u   l=1u    ng=4 as=19.2p  ad=19.2p  ps=128.6u  pd=128.6u

* W/L of 24 keeps the pair near weak inversion up to the 10 mA tail, which
* gives the tail its headroom, and 96 um2 per device keeps it matched. Each
* body is tied to the tail in the pair's own n-well.
Xin_ref   d1       vref     tail  tail sg13_hv_pmos w=48u   l=2u    ng=6 as=14.4p  ad=14.4p  ps=96.6u   pd=96.6u
Xin_ss    d1       ss       tail  tail sg13_hv_pmos w=48u   l=2u    ng=6 as=14.4p  ad=14.4p  ps=96.6u   pd=96.6u
Xin_fb    o1       fb       tail  tail sg13_hv_pmos w=48u   l=2u    ng=6 as=14.4p  ad=14.4p  ps=96.6u   pd=96.6u

* Split-length loads. The lower half runs in triode and the upper half sets a
* low-impedance split node. At 72 um the gate probe gains 4 deg at slow_cold
* and 10 mA over 48 um; 96 um brought a resonance near 40 MHz into the fb
* probe.
Xload1_hi d1       d1       xa    vss  sg13_hv_nmos w=72u   l=1u    ng=6 as=21.6p  ad=21.6p  ps=144.6u  pd=144.6u
Xload1_lo xa       d1       vss   vss  sg13_hv_nmos w=72u   l=1u    ng=6 as=21.6p  ad=21.6p  ps=144.6u  pd=144.6u
Xload2_hi o1       d1       xb    vss  sg13_hv_nmos w=72u   l=1u    ng=6 as=21.6p  ad=21.6p  ps=144.6u  pd=144.6u
Xload2_lo xb       d1       vss   vss  sg13_hv_nmos w=72u   l=1u    ng=6 as=21.6p  ad=21.6p  ps=144.6u  pd=144.6u

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* The second stage sinks the current of a PMOS diode that the pass device
* mirrors 13.3:1, so the gate node stays low-impedance and its pole follows
* the pass device's gm from no load to 10 mA.

* 3 uA at no load and 790 uA at 10 mA, VGS 0.53 and 0.90 V (tt)
Xcs       drive    o1       vss   vss  sg13_hv_nmos w=100u  l=0.5u  ng=4 as=30.0p  ad=30.0p  ps=200.6u  pd=200.6u
* pass device over this diode is 900u/67.5u
Xdrv      drive    drive    vin   vin  sg13_hv_pmos w=67.5u l=0.45u ng=5 as=20.3p  ad=20.3p  ps=135.6u  pd=135.6u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* o1 carries no capacitor of its own. Both capacitors return into the split
* nodes, so o1 slews on the pair current alone and the loop reaches a load step
* within about 10 ns. Ccg is the Miller capacitor of the second stage and holds
* the loop from 1 to 10 mA. Cco returns VOUT's current through the mirror, an
* inverting path with no slew limit on a release.

* Ccg 2 pF from the pass gate into the output-side split node
Xccg      gate     xb       cap_cmim w=36.5u l=36.5u
* Cco 4 pF from VOUT into the diode-side split node. A larger Cco cuts the
* release peak further but brings a resonance near 40 MHz into the fb probe at
* fast_hot once the layout's wiring is on xa and d1.
Xcco      vout     xa       cap_cmim w=51.6u l=51.6u

.ends ea
